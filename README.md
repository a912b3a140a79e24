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
untrimmed offset is at most 12 mV at any corner without mismatch, and
within -11 to +25 mV over the trim bench's mismatch samples, against -57 to
+190 mV before. The calibrated offset drifts by at most 0.12 mV/K with the
code held. Rf and Rg are equal 5.73 um
units in an exact ratio of 3, the bias lines of the core and the DAC are
filtered, and the DAC's LSB is 0.5 mV at tt.

The extracted figures come from the `signoff run signoff/rimcalamp.toml`
of a CI run on a clean clone of commit 3dcb9dd, whose circuits are those of
the landed tree. Each whole-circuit run simulates the drawn core's
extraction and the other blocks as schematics. signoff's own table labels
every row of this configuration as schematic, because the configuration is
of kind models, so the run folder's `cells.spice` and signoff's notes are
what say which block is extracted. Rows with mismatch took 8 fixed-seed
samples at the specification's corners and 4 at sf_cold and fs_hot (16 for
gain_spread), and the extracted column gives the worst sample, or the range
over the samples for the gain rows. The schematic figures come from
`signoff sim signoff/rimcalamp.toml ac bias cal thd trim dac_loops noise
model drift gain --corner tt,ss_cold,ss_hot,ff_hot,sf_cold,fs_hot
--schematic --samples 0` of the same circuits, without mismatch, so that
run judges the tt rows at every corner as well. The extraction holds
capacitance only, so the DC rows read alike in both columns. The corners
are the specification's tt, ss_cold, ss_hot and ff_hot, and the project
adds sf_cold and fs_hot for the skew between NMOS and PMOS. The datasheet
(`doc/datasheet.rst`) gives the same runs as minimum, typical and maximum,
with the main curves and the model's records.

| Row | Limit | Netlist | tt | ss_cold | ss_hot | ff_hot | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|---|---|---|
| bw_closed_loop (MHz) | at least 50 | extracted | 84.8 | 71.3 | 66.2 | 102.0 | 85.5 | 80.0 | met |
| | | schematic | 115.7 | 95.8 | 87.5 | 140.7 | 118.2 | 107.9 | |
| loop_phase_margin (deg) | at least 50 | extracted | 58.3 | 59.4 | 60.5 | 56.8 | 57.0 | 59.0 | met |
| | | schematic | 61.7 | 62.9 | 64.0 | 60.0 | 60.3 | 62.4 | |
| gain_flatness (MHz) | at least 10 | extracted | 7.31 | 5.59 | 6.18 | 9.55 | 5.93 | 7.48 | missed at every corner |
| | | schematic | 27.47 | 17.74 | 17.97 | 43.50 | 27.27 | 25.27 | |
| thd_4v5 (dBc) | at most -60 | extracted | -77.7 | -78.8 | -75.8 | -68.7 | -78.9 | -71.3 | met |
| | | schematic | -78.2 | -79.8 | -76.2 | -68.6 | -79.9 | -71.5 | |
| thd_swing (Vpp) | at least 1 | extracted | 1.047 | 1.052 | 1.046 | 1.037 | 1.051 | 1.042 | met |
| | | schematic | 1.047 | 1.052 | 1.046 | 1.037 | 1.051 | 1.042 | |
| gain (V/V) | 3.92 to 4.08 | extracted | 3.943 to 3.956 | 3.951 to 3.964 | 3.926 to 3.940 | 3.926 to 3.940 | 3.949 to 3.954 | 3.913 to 3.921 | met at the locked corners, missed at fs_hot (gain_skewed) |
| | | schematic | 3.948 | 3.956 | 3.930 | 3.931 | 3.952 | 3.917 | |
| gain_spread (V/V) | mean +- 3 sigma in 3.92 to 4.08 | extracted | 3.933 to 3.966 | 3.941 to 3.974 | 3.916 to 3.949 | 3.917 to 3.949 | 3.936 to 3.969 | 3.904 to 3.936 | missed at ss_hot, ff_hot and fs_hot |
| | | schematic | 3.948 | 3.956 | 3.931 | 3.932 | 3.952 | 3.918 | |
| offset_calibrated (mV) | at most 2 | extracted | 0.31 | 0.21 | 0.34 | 0.27 | 0.21 | 0.23 | met, and the 1 mV stretch too |
| | | schematic | 0.20 | 0.01 | 0.01 | 0.12 | 0.01 | 0.11 | |
| cal_cycles | at most 64 | extracted | 62 | 62 | 62 | 62 | 62 | 62 | met |
| | | schematic | 62 | 62 | 62 | 62 | 62 | 62 | |
| cal_idle_drift (uV) | at most 400 | extracted | 199.7 | 302.6 | 342.1 | 85.4 | 161.4 | 182.8 | met |
| | | schematic | 27.9 | 114.8 | 128.7 | 1.3 | 55.0 | 40.5 | |
| cal_step_drift (uV) | at most 400 | extracted | 132.7 | 163.0 | 164.3 | 68.2 | 97.4 | 96.5 | met |
| | | schematic | 25.0 | 20.1 | 31.3 | 1.8 | 8.2 | 13.8 | |
| drift (uV/K) | at most 250 | extracted | 46.2 | 25.4 | 42.7 | 41.6 | 110.1 | 28.4 | met |
| | | schematic | 46.2 | 23.3 | 42.7 | 41.3 | 111.0 | 28.6 | |
| trim_range (mV) | at least 0 | extracted | 321.1 | 229.5 | 276.5 | 401.3 | 220.7 | 277.0 | met |
| | | schematic | 321.6 | 230.3 | 276.8 | 402.7 | 221.3 | 305.1 | |
| offset_untrimmed (mV) | reported | extracted | -2.3 to 10.3 | -1.6 to 11.2 | -3.5 to 9.3 | -5.3 to 7.5 | 9.3 to 18.4 | -0.8 to 9.7 | reported |
| | | schematic | 2.7 | 4.1 | 1.3 | -0.2 | 11.9 | 1.9 | |
| bias_settle (us) | at most 2 | extracted | 0.652 | 1.348 | 0.781 | 0.262 | 1.068 | 0.604 | met |
| | | schematic | 0.640 | 1.316 | 0.763 | 0.263 | 1.041 | 0.593 | |
| bias_start_slow_ramp (us) | at most 2 | extracted | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | met |
| supply_current (mA) | at most 3, tt | extracted | 2.362 |  |  |  |  |  | met |
| | | schematic | 2.362 | 1.346 | 2.324 | 4.005 | 1.575 | 2.924 | |
| supply_current_samples (mA) | at most 3, tt | extracted | 2.480 |  |  |  |  |  | met |
| dac_loop_margin_nmos (deg) | at least 50 | schematic | 65.9 | 65.9 | 68.8 | 64.8 | 64.8 | 66.3 | met |
| dac_loop_margin_pmos (deg) | at least 50 | schematic | 59.0 | 60.7 | 62.0 | 56.7 | 58.2 | 59.6 | met |
| noise_1mhz (stretch, nV/rtHz) | at most 10 | extracted | 41.3 |  |  |  |  |  | missed |
| | | schematic | 41.3 | 37.4 | 47.4 | 43.5 | 36.9 | 45.5 | |
| model_bandwidth_error (%) | at most 10 | model, extracted | 1.47 | 0.43 | 0.53 | 3.06 | 1.45 | 1.39 | met |
| | | model, schematic | 3.79 | 2.55 | 2.95 | 5.38 | 3.32 | 3.92 | |
| model_bw (MHz) | at least 50 | model, extracted | 86.2 | 71.7 | 66.7 | 105.3 | 86.9 | 81.2 | met |
| | | model, schematic | 120.3 | 98.5 | 90.3 | 148.6 | 122.4 | 112.4 | |
| logic_bench_failures | at most 0 | RTL | 0 of 4437 cases | | | | | | met |
| logic_reset_unknowns | at most 0 | RTL | 0 of 362 samples | | | | | | met |
| flow_setup_slack (ns) | at least 0 | routed, slow and fast | 35.82 | | | | | | met |
| flow_hold_slack (ns) | at least 0 | routed, slow and fast | 0.116 | | | | | | met |
| flow_route_violations | at most 0 | routed | 0 | | | | | | met |

The DAC's loop benches hold only the DAC and the bias, so their figures
are schematic in both runs. The supply current and noise rows are judged at
tt only. The model rows are the model's figures in each run, against the
transistors' bandwidth in the same run. The logic rows come from Icarus and
the flow rows from the routed controller at the slow and fast Liberty
corners, so they have no process corner. `cal` also prints the step's
settling, 60 ns to 0.1% and 236 ns to 0.01% at tt on the extracted core,
and `drift` prints the offset's change with the supply, -4.0 to -6.8 mV/V
over the corners. The gain-8 record (`make gain8`, schematic, four more Rg
units) reads 64 to 104 MHz and a gain of 7.81 to 7.89.

Three rows are open, each in `signoff/pending` with its best figure and in
the document Design failures with its attempts. The extracted core droops
0.10 to 0.18 dB by 10 MHz, against 0.01 to 0.05 dB on the schematic, so
gain_flatness is missed at every corner. With Rf and Rg now in an exact
ratio of 3, the core's own loss shows in the gain: the X pair loses 1.5% to
channel-length modulation at fs_hot and the loop gain 0.5%, so gain_skewed
reads 3.913 at fs_hot and gain_spread misses at the three hot corners. The
noise stretch row reads 41.3 nV/rtHz, 98% of it from the core's own devices
now that the bias is filtered (document Noise). The loop's phase margin
reads 56.8 to 60.5 degrees on the extracted core, above the specification's
50 but short of the 60 that the design aimed at. The runs of each block at
the crossings of the specification's ranges, the headroom of every core
device and the core-alone THD record are in the document Crossings.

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
levels, the trim code and the transistors' figures it is compared with.
`logic` runs the controller's self-checking bench and its reset test in
Icarus (`tb/`). `flow` runs `flow/flow.sh`, the
kit's stock flow on sky130hd, and reads its slack and violations. Five
planted faults are patches in `tests/faults/`, applied to a copy by
signoff. The bias start-up gate grounded fails bias_settle, as does the
bias filter's bypass driven with the wrong polarity. Rf drawn five times
as long fails both bw_closed_loop and the model's own model_bw, and
a magnitude bit kept on the wrong decision fails the logic bench. The
drawn core's configuration plants a floating finger that LVS catches.

`make test` is the test command, and `.ci/run` runs `make` and then it
from a clean tree. On a clean clone of commit 0a99323 with an empty HOME,
`.ci/run` took 41 min 7 s on 8 cores and 246 min of CPU (user time). That
is within the 120 min of wall time that CI allows, but over the project's
budget of 200 min of CPU and its aim of 30 min of wall time. The
specification part of the whole-circuit run took 30 min and its planted
faults 9 min. The largest new costs are the `gain` bench's 96 runs for
gain_spread, each a DC trim search of the whole circuit on the extracted
core, where every operating point falls back to gmin stepping, and the
`trim` bench's longer search. The run ended in SIGNOFF OPEN for
rimcalamp, whose failed rows gain_flatness, gain_skewed and gain_spread are
on the pending list, with all five planted faults caught, and SIGNOFF PASS
for rimcalamp_cfoa. Later commits changed documents only.
Magic, Netgen and KLayout draw and check the core. Python 3 with NumPy and
pytest runs the measurement scripts, the model and their tests, and
matplotlib draws the datasheet's curves and the records' plots.
