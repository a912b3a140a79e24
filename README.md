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
   level shifters (5 V and 1.8 V) <-> rimcalamp_cal (clk, rst_n, done)
       bias: beta multiplier with start-up, feeding every analog block
```

## Results

The extracted figures come from one `signoff run signoff/rimcalamp.toml` of
commit 1da2453, with the CFOA core drawn in Magic and extracted (each run's
netlist holds the extracted core, and signoff's notes name the blocks that
stay schematics). That run took 17.8 min on 8 cores and 136 min of CPU.
Mismatch rows took 8 fixed-seed samples at the specification's corners and
4 at sf_cold and fs_hot, and the extracted column gives the worst sample.
Later commits changed documents only. The schematic figures come from
`signoff sim signoff/rimcalamp.toml ac bias cal thd trim dac_loops noise
--schematic --samples 0` of the same commit, with `cal`, `trim` and `noise`
run again at all six corners (`--corner`), without mismatch. The core's
schematic carries no wire or well loads since the layout replaced them, so
its bandwidth reads high. The corners are the specification's tt, ss_cold,
ss_hot and ff_hot, and the project adds sf_cold and fs_hot for the skew
between NMOS and PMOS.

| Row | Limit | Netlist | tt | ss_cold | ss_hot | ff_hot | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|---|---|---|
| bw_closed_loop (MHz) | at least 50 | extracted | 96.3 | 74.6 | 78.3 | 117.1 | 70.5 | 91.8 | met |
| | | schematic | 122.5 | 91.4 | 97.8 | 150.6 | 84.5 | 116.0 | |
| loop_phase_margin (deg) | at least 50 | extracted | 65.2 | 67.6 | 65.5 | 64.2 | 69.8 | 65.2 | met |
| | | schematic | 65.1 | 67.7 | 65.6 | 64.1 | 70.1 | 65.3 | |
| thd_4v5 (dBc) | at most -60 | extracted | -81.3 | -75.3 | -74.7 | -71.8 | -57.6 | -68.6 | missed at sf_cold |
| | | schematic | -81.9 | -75.3 | -75.4 | -72.0 | -57.6 | -68.9 | |
| thd_swing (Vpp) | at least 1 | extracted | 1.064 | 1.067 | 1.060 | 1.051 | 1.060 | 1.054 | met |
| gain (V/V) | 3.92 to 4.08 | extracted | 3.979 to 4.028 | 3.985 to 4.036 | 3.957 to 4.005 | 3.948 to 3.996 | 3.950 to 4.003 | 3.933 to 3.981 | met |
| | | schematic | 4.006 | 4.012 | 3.986 | 3.976 | 3.978 | 3.962 | |
| offset_calibrated (mV) | at most 2 | extracted | 0.76 | 1.19 | 0.73 | 0.81 | 0.98 | 0.93 | met |
| | | schematic | 0.29 | 0.08 | 0.50 | 0.36 | 0.59 | 0.54 | |
| offset_calibrated_1mv (stretch) | at most 1 | extracted | 0.76 | 1.19 | 0.73 | 0.81 | | | missed at ss_cold |
| cal_cycles | at most 64 | extracted | 52 | 52 | 52 | 52 | 52 | 52 | met |
| cal_idle_drift (uV) | at most 400 | extracted | 3.2 | 12.3 | 0.7 | 1.3 | 82.1 | 1.7 | met |
| | | schematic | 2.5 | 8.1 | 0.3 | 0.4 | 71.8 | 0.7 | |
| cal_step_drift (uV) | at most 400 | extracted | 0.6 | 14.8 | 0.1 | 0.1 | 5.3 | 0.2 | met |
| trim_range (mV) | at least 0 | extracted | 322.4 | 230.9 | 277.4 | 407.9 | 217.6 | 277.4 | met |
| | | schematic | 322.6 | 231.2 | 277.6 | 409.0 | 217.9 | 278.6 | |
| offset_untrimmed (mV) | reported | extracted | 65 to 81 | 171 to 187 | 9 to 25 | -60 to -44 | | | reported |
| bias_settle (us) | at most 2 | extracted | 0.007 | 0.027 | 0 | 0 | 0.026 | 0 | met |
| | | schematic | 0 | 0.020 | 0 | 0 | 0.017 | 0 | |
| bias_start_slow_ramp (us) | at most 2 | extracted | 0 | 0 | 0 | 0 | 0 | 0 | met |
| supply_current (mA) | at most 3, tt | extracted | 2.881 | | | | | | met |
| | | schematic | 2.879 | 1.857 | 2.859 | 4.774 | 2.285 | 3.444 | |
| dac_loop_margin_nmos (deg) | at least 50 | schematic | 66.2 | 65.7 | 67.8 | 65.2 | 66.7 | 65.9 | met |
| dac_loop_margin_pmos (deg) | at least 50 | schematic | 61.5 | 64.0 | 63.5 | 58.8 | 61.5 | 61.4 | met |
| noise_1mhz (stretch, nV/rtHz) | at most 10 | extracted | 66.0 | | | | | | missed |
| | | schematic | 65.7 | 113.8 | 55.8 | 43.8 | 180.4 | 63.4 | |
| model, logic and flow rows | | | | | | | | | not built yet |

The DAC's loop benches hold only the DAC and the bias, so both columns are
schematic there. The supply current and noise rows are judged at tt only.
At tt the extracted `ac` run reads rx of 167 Ohm and 0.87 pF at Z. Of the
noise at tt, 75% comes from the bias block's devices. The causes of the
rows still missed, and what was tried, are in the document Design failures
(`doc/`), and `signoff/pending` lists them with every part not built yet.
The runs of each block at the crossings of the specification's ranges, and
the headroom of the output devices, are in the document Crossings.

The core's drawn layout, from `make layout-png`:

![rimcalamp_cfoa layout](doc/rimcalamp_cfoa_layout.png)

`signoff run signoff/rimcalamp_cfoa.toml` passes drc (KLayout and Magic),
lvs, pex and core_bw_closed_loop at every corner, and fails lvs on its
planted layout fault.

## Blocks

| Cell | Function |
|---|---|
| rimcalamp_cfoa | Input diamond, translinear Z mirrors with low-voltage cascodes, a 10 um square MIM at Z, output diamond. Drawn in Magic by `layout/rimcalamp_cfoa.tcl` |
| rimcalamp_feedback | Rf (one 2.7 kOhm res_high_po unit) and Rg (three shorter units in parallel) |
| rimcalamp_bias | Beta multiplier with start-up and cascoded outputs for the core, the DAC and the comparator |
| rimcalamp_trimdac | Sign and 10-bit binary-weighted current DAC at Z, NMOS and PMOS arrays of unit cells steered between Z and a dump node during calibration, reference loops on quiet copies of the gate lines, and clamps that keep Z off the rails when out overloads. Written by `scripts/write_trimdac.py` |
| rimcalamp_comparator | Preamplifier and latch, out against vref, powered during calibration only |
| rimcalamp_calswitch | PMOS series switch inp to Y, transmission gate Y to vref |
| rimcalamp_levelup | 1.8 V to 5 V cross-coupled shifter with both polarities (13 copies) |
| rimcalamp_leveldown | 5 V to 1.8 V shifter, thick-oxide inverters on vccd |
| rimcalamp_cal | Calibration controller, synthesisable SystemVerilog |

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
| rst_n | 1.8 V in | calibration starts on its release |
| done | 1.8 V out | high once the trim code is final |

## Commands

`signoff` is the sign-off command that the project needs (it comes with the
machine, with ngspice 45 and its Icarus bridge, Icarus Verilog and the
SKY130 kit under PDK_ROOT). Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which also names every part not built yet.

    make            # builds the controller and runs the typical whole-circuit bench
    make test       # the project's own tests, then signoff run on every configuration
    make layout     # the core's GDS under build/layout
    make crossings  # records outside CI: each block's short bench at the range crossings
    make headroom   # records outside CI: Vds less Vdsat of the output devices at 4.5 V

`make test` is the test command, and `.ci/run` runs it from a clean tree.
On clean clones of commits 3ab84a0 and eab80bc, whose circuits are the
same, `.ci/run` took 164 and 211 min of CPU (user time) on 8 cores, in
21 min 47 s and 27 min 46 s, against a budget of 200 min. Both ended in
SIGNOFF OPEN for rimcalamp and SIGNOFF PASS for rimcalamp_cfoa. Commit
1da2453 cut the DAC's device count by a third, and `signoff run
signoff/rimcalamp.toml`, most of the CI run, then took 17.8 min and 136 min
of CPU. Its longest single simulation was `thd` at ff_hot, about 3.6 min.
Magic, Netgen and KLayout draw and check the core. Python 3 with NumPy and
pytest runs the measurement scripts and their tests.
