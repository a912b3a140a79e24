# rimcalamp

rimcalamp is a current-feedback ADC driver for the column readout of an image
sensor. It amplifies by 4 V/V with at least 50 MHz of closed-loop bandwidth,
and it nulls its own offset at power-up with a current trim at the Z node,
set by a successive-approximation search in SystemVerilog. It is built from
the 5 V g5v0d10v5 devices of SKY130 and runs from one 4.5 to 5.5 V supply
over -40 to 85 C. The controller runs on the 1.8 V logic rail.

```
            vref                                              vref
             |                                                 |
 inp --[series switch]--+-- Y  input diamond  X --+---[Rg]-----+
                        |                         |
             [shunt switch to vref]             [Rf]
                                                  |
           translinear mirrors copy I(X) into Z   |
                        |                         |
       trim DAC ------- Z -- Cz, output diamond --+-- out --> 2 pF, 10 kOhm
                                                  |
                         comparator (out - vref) -+
                                   |
   level shifters (5 V and 1.8 V) <-> rimcalamp_cal (clk, rst_n, recalibrate, done, code)
       bias: beta multiplier with start-up, feeding every analog block
```

## Results

The core is in its second design. Its input diamond is built from two
chains of one device type each, a follower and two diodes into the X pair's
device, so that every translinear pair has equal length, current density and
finger width, and its offset holds no PMOS less NMOS threshold. The
untrimmed offset is a few mV at every corner, and the calibrated offset
drifts by at most 0.12 mV/K with the code held. Rf and Rg are equal 5.73 um
units in an exact ratio of 3, the bias lines of the core and the DAC are
filtered, and the DAC's LSB is 0.5 mV at tt.

RESULTS_TEXT

TABLE

TABLE_NOTES

The core's drawn layout, from `make layout-png`:

![rimcalamp_cfoa layout](doc/rimcalamp_cfoa_layout.png)

`signoff run signoff/rimcalamp_cfoa.toml` passes drc (KLayout and Magic),
lvs, pex and core_bw_closed_loop at every corner, and fails lvs on its
planted layout fault.

## Blocks

| Cell | Function |
|---|---|
| rimcalamp_cfoa | Input diamond of two single-type chains, Z mirrors cascoded on both sides, decoupled gate lines, a 12 um square MIM at Z, output diamond. Drawn in Magic by `layout/rimcalamp_cfoa.tcl` |
| rimcalamp_feedback | Rf (one 2.67 kOhm res_high_po unit, 5.73 um wide) and Rg (three equal units in parallel) |
| rimcalamp_bias | Beta multiplier with start-up and cascoded outputs for the core, the DAC and the comparator, the first two behind an RC filter that is bypassed while calibrating |
| rimcalamp_trimdac | Sign and 10-bit binary-weighted current DAC at Z with a 0.5 mV LSB at tt, NMOS and PMOS arrays of unit cells steered between Z and a dump node during calibration, reference loops on quiet copies of the gate lines, followers of which half join the gate lines only for their recovery after calibration, and clamps that keep Z off the rails when out overloads. Written by `scripts/write_trimdac.py` |
| rimcalamp_comparator | Preamplifier and latch, out against vref, powered during calibration only |
| rimcalamp_calswitch | PMOS series switch inp to Y, transmission gate Y to vref |
| rimcalamp_levelup | 1.8 V to 5 V cross-coupled shifter with both polarities (13 copies) |
| rimcalamp_leveldown | 5 V to 1.8 V shifter, thick-oxide inverters on vccd |
| rimcalamp_cal | Calibration controller, synthesisable SystemVerilog, with a reset synchroniser, a recalibration input, a majority of three strobes on the last two bits, and the final code on an output |

`cells/rimcalamp_analog.spice` wires the blocks. Its cell
rimcalamp_analog_inner brings out the output and the top of the feedback
network as separate ports, so that the `ac` bench puts its loop probe
between them, and rimcalamp_analog joins them for every other bench.

## Interface

| Pin | Kind | Description |
|---|---|---|
| vdda | supply | 4.5 to 5.5 V |
| vccd | supply | 1.8 V logic rail (1.6 to 1.95 V) |
| vss | ground | common ground and substrate |
| inp | analog in | signal input, through the series switch to Y |
| inm | analog | X node, for test only |
| out | analog out | 1 Vpp around vref |
| vref | analog in | mid-rail reference, vdda/2 |
| clk | 1.8 V in | 20 MHz calibration clock |
| rst_n | 1.8 V in | asynchronous reset; calibration starts on its release |
| recalibrate | 1.8 V in | a rising edge reruns the search |
| done | 1.8 V out | high once the trim code is final |
| code[10:0] | 1.8 V out | last final code, sign in bit 10 |
| full_scale | 1.8 V out | the last search ended at full scale |

## Commands

`signoff` is the sign-off command that the project needs (it comes with the
machine, with ngspice 45 and its Icarus bridge, Icarus Verilog, Yosys and
OpenROAD with the stock OpenROAD-flow-scripts under FLOW_HOME, and the
SKY130 kit under PDK_ROOT). Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`.

    make                  # builds the controller and the core's layout, and runs the typical whole-circuit bench
    make test             # the project's own tests, then signoff run on every configuration
    make layout           # the core's GDS under build/layout
    make flow             # the controller through the stock OpenROAD flow, into build/flow
    make datasheet-plots  # the datasheet's curves from a signoff run folder (RUN, RUN_LABEL)
    make calibration      # record outside CI: 10,000 offsets through the search, on the model
    make distortion       # record outside CI: THD against swing at 4.5 V, on the model
    make crossings        # record outside CI: each block's short bench at the range crossings
    make headroom         # record outside CI: Vds less Vdsat of the core's and the DAC's devices at 4.5 V
    make core-thd         # record outside CI: THD and drain margins of the core alone at 4.5 V
    make gain8            # record outside CI: the ac bench at gain 8 on the schematic

The whole-circuit configuration holds three command benches beside its
decks. `model` runs the error and noise model (`model/`) on block decks of
its own at each corner: the core alone with its neighbours lumped from
their own block runs gives the loop, and the whole top gives only the
levels, the trim code and the transistors' figures it is compared with. `logic` runs the controller's self-checking bench
and its reset test in Icarus (`tb/`). `flow` runs `flow/flow.sh`, the
kit's stock flow on sky130hd, and reads its slack and violations. Five
planted faults are patches in `tests/faults/`, applied to a copy by
signoff. The bias start-up gate grounded fails bias_settle, as does the
bias filter's bypass driven with the wrong polarity. Rf drawn five times
as long fails both bw_closed_loop and the model's own model_bw, and
a magnitude bit kept on the wrong decision fails the logic bench. The
drawn core's configuration plants a floating finger that LVS catches.

`make test` is the test command, and `.ci/run` runs it from a clean tree.
On a clean clone of commit 182245f with an empty HOME, `.ci/run` took
15 min 35 s on 8 cores and 107 min of CPU (user time), against a budget of
120 min of wall time and 200 min of CPU. It ended in SIGNOFF OPEN for
rimcalamp, whose one failed row, thd_4v5 at sf_cold, is on the pending
list, and SIGNOFF PASS for rimcalamp_cfoa. CPU time varied by about a
quarter between identical runs on this host. The flow takes about 2 min of
it, and the longest single simulation, `thd` at ss_cold, took 2.4 min.
Magic, Netgen and KLayout draw and check the core. Python 3 with NumPy and
pytest runs the measurement scripts, the model and their tests, and
matplotlib draws the datasheet's curves and the records' plots.
