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

The extracted figures come from one `signoff run signoff/rimcalamp.toml` of
commit 302e774, with the CFOA core drawn in Magic and extracted (each run's
netlist holds the extracted core, and signoff's notes name the blocks that
stay schematics). That run took 14.6 min on 8 cores and 102 min of CPU.
Mismatch rows took 8 fixed-seed samples at the specification's corners and
4 at sf_cold and fs_hot, and the extracted column gives the worst sample.
The schematic figures come from `signoff sim signoff/rimcalamp.toml ac bias
cal thd trim dac_loops noise model --schematic --samples 0` at all six
corners of the same commit, without mismatch. The core's schematic carries
no wire or well loads since the layout replaced them, so its bandwidth
reads high. The corners are the specification's tt, ss_cold, ss_hot and
ff_hot, and the project adds sf_cold and fs_hot for the skew between NMOS
and PMOS. The datasheet (`doc/datasheet.rst`) gives the same runs as
minimum, typical and maximum, with the main curves and the model's records.

| Row | Limit | Netlist | tt | ss_cold | ss_hot | ff_hot | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|---|---|---|
| bw_closed_loop (MHz) | at least 50 | extracted | 96.4 | 74.8 | 78.3 | 117.1 | 71.2 | 91.8 | met |
| | | schematic | 122.5 | 91.7 | 97.8 | 150.6 | 85.3 | 116.0 | |
| loop_phase_margin (deg) | at least 50 | extracted | 65.2 | 67.4 | 65.5 | 64.2 | 69.4 | 65.2 | met |
| | | schematic | 65.1 | 67.6 | 65.6 | 64.1 | 69.6 | 65.3 | |
| thd_4v5 (dBc) | at most -60 | extracted | -81.3 | -75.2 | -74.7 | -71.8 | -57.6 | -68.6 | missed at sf_cold |
| | | schematic | -81.9 | -75.3 | -75.4 | -72.0 | -57.6 | -68.9 | |
| thd_swing (Vpp) | at least 1 | extracted | 1.064 | 1.067 | 1.060 | 1.051 | 1.060 | 1.054 | met |
| gain (V/V) | 3.92 to 4.08 | extracted | 3.956 to 4.041 | 3.963 to 4.047 | 3.936 to 4.020 | 3.925 to 4.011 | 3.941 to 3.989 | 3.924 to 3.970 | met |
| | | schematic | 4.006 | 4.012 | 3.986 | 3.976 | 3.978 | 3.962 | |
| offset_calibrated (mV) | at most 2 | extracted | 0.52 | 0.44 | 0.69 | 0.92 | 0.60 | 0.75 | met |
| | | schematic | 0.29 | 0.08 | 0.50 | 0.36 | 0.28 | 0.54 | |
| offset_calibrated_1mv (stretch) | at most 1 | extracted | 0.52 | 0.44 | 0.69 | 0.92 | | | met |
| cal_cycles | at most 64 | extracted | 54 | 54 | 54 | 54 | 54 | 54 | met |
| cal_idle_drift (uV) | at most 400 | extracted | 3.8 | 26.7 | 0.9 | 0.6 | 68.7 | 9.3 | met |
| | | schematic | 2.3 | 16.3 | 0.2 | 0.5 | 72.7 | 10.6 | |
| cal_step_drift (uV) | at most 400 | extracted | 0.2 | 7.8 | 0.1 | 0.1 | 12.4 | 0.4 | met |
| trim_range (mV) | at least 0 | extracted | 322.4 | 230.9 | 277.4 | 407.9 | 217.6 | 277.4 | met |
| | | schematic | 322.6 | 231.2 | 277.6 | 409.0 | 217.9 | 278.6 | |
| offset_untrimmed (mV) | reported | extracted | 67 to 83 | 172 to 190 | 11 to 27 | -57 to -43 | | | reported |
| bias_settle (us) | at most 2 | extracted | 0.007 | 0.027 | 0 | 0 | 0.026 | 0 | met |
| | | schematic | 0 | 0.020 | 0 | 0 | 0.017 | 0 | |
| bias_start_slow_ramp (us) | at most 2 | extracted | 0 | 0 | 0 | 0 | 0 | 0 | met |
| supply_current (mA) | at most 3, tt | extracted | 2.881 | | | | | | met |
| | | schematic | 2.879 | 1.857 | 2.859 | 4.774 | 2.286 | 3.444 | |
| dac_loop_margin_nmos (deg) | at least 50 | schematic | 66.5 | 66.5 | 68.0 | 65.4 | 67.2 | 66.1 | met |
| dac_loop_margin_pmos (deg) | at least 50 | schematic | 61.5 | 64.0 | 63.5 | 58.8 | 61.5 | 61.4 | met |
| noise_1mhz (stretch, nV/rtHz) | at most 10 | extracted | 66.3 | | | | | | missed |
| | | schematic | 66.0 | 117.3 | 55.8 | 43.8 | 184.2 | 63.4 | |
| model_bandwidth_error (%) | at most 10 | model, extracted | 1.02 | 0.01 | 1.58 | 1.87 | 1.62 | 2.14 | met |
| | | model, schematic | 0.72 | 0.44 | 0.85 | 1.51 | 1.63 | 1.38 | |
| model_bw (MHz) | at least 50 | model, extracted | 95.4 | 74.8 | 77.1 | 114.9 | 72.4 | 89.9 | met |
| logic_bench_failures | at most 0 | RTL | 0 of 4180 cases | | | | | | met |
| logic_reset_unknowns | at most 0 | RTL | 0 | | | | | | met |
| flow_setup_slack (ns) | at least 0 | routed, slow and fast | 36.50 | | | | | | met |
| flow_hold_slack (ns) | at least 0 | routed, slow and fast | 0.117 | | | | | | met |
| flow_route_violations | at most 0 | routed | 0 | | | | | | met |

The DAC's loop benches hold only the DAC and the bias, so both columns are
schematic there. The supply current and noise rows are judged at tt only.
The model rows are the model's figures in each run, against the
transistors' bandwidth in the same run. The logic rows come from Icarus and
the flow rows from the routed controller at the slow and fast Liberty
corners, so they have no process corner. At tt the extracted `ac` run
reads rx of 167 Ohm and 0.87 pF at Z with X held at AC ground, and the
model reads 0.71 pF at the bandwidth with X in its feedback network. Of the
noise at tt, 77% comes from the bias block's devices. The causes of the
rows still missed, and what was tried, are in the document Design failures
(`doc/`), and `signoff/pending` lists them. The runs of each block at the
crossings of the specification's ranges, and the headroom of the output
devices, are in the document Crossings, from runs of commit 1da2453, before
the reset synchroniser and the larger MIM on the DAC's vcasn line.

The core's drawn layout, from `make layout-png`:

![rimcalamp_cfoa layout](doc/rimcalamp_cfoa_layout.png)

`signoff run signoff/rimcalamp_cfoa.toml` passes drc (KLayout and Magic),
lvs, pex and core_bw_closed_loop at every corner, and fails lvs on its
planted layout fault.

## Blocks

| Cell | Function |
|---|---|
| rimcalamp_cfoa | Input diamond, translinear Z mirrors with low-voltage cascodes, a 10 um square MIM at Z, output diamond. Drawn in Magic by `layout/rimcalamp_cfoa.tcl` |
| rimcalamp_feedback | Rf (one 2.67 kOhm res_high_po unit, 5.73 um wide) and Rg (three equal units in parallel) |
| rimcalamp_bias | Beta multiplier with start-up and cascoded outputs for the core, the DAC and the comparator, the first two behind an RC filter that is bypassed while calibrating |
| rimcalamp_trimdac | Sign and 10-bit binary-weighted current DAC at Z, NMOS and PMOS arrays of unit cells steered between Z and a dump node during calibration, reference loops on quiet copies of the gate lines, and clamps that keep Z off the rails when out overloads. Written by `scripts/write_trimdac.py` |
| rimcalamp_comparator | Preamplifier and latch, out against vref, powered during calibration only |
| rimcalamp_calswitch | PMOS series switch inp to Y, transmission gate Y to vref |
| rimcalamp_levelup | 1.8 V to 5 V cross-coupled shifter with both polarities (13 copies) |
| rimcalamp_leveldown | 5 V to 1.8 V shifter, thick-oxide inverters on vccd |
| rimcalamp_cal | Calibration controller, synthesisable SystemVerilog, with a reset synchroniser, a recalibration input and the final code on an output |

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

    make                  # builds the controller and runs the typical whole-circuit bench
    make test             # the project's own tests, then signoff run on every configuration
    make layout           # the core's GDS under build/layout
    make flow             # the controller through the stock OpenROAD flow, into build/flow
    make datasheet-plots  # the datasheet's curves from a signoff run folder (RUN, RUN_LABEL)
    make calibration      # record outside CI: 10,000 offsets through the search, on the model
    make distortion       # record outside CI: THD against swing at 4.5 V, on the model
    make crossings        # record outside CI: each block's short bench at the range crossings
    make headroom         # record outside CI: Vds less Vdsat of the output devices at 4.5 V

The whole-circuit configuration holds three command benches beside its
decks. `model` runs the error and noise model (`model/`) on block decks of
its own at each corner. `logic` runs the controller's self-checking bench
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
