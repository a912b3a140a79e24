* Whole circuit for the transient benches: supplies, clock, reset, the
* controller with its kit buffers, the analog top and the load

* supplies, ramped together over 1 us
vdda vdda 0 pwl(0 0 1u {vdd})
vccd vccd 0 pwl(0 0 1u {vccd})
vrefsrc vrefs 0 pwl(0 0 1u {vdd/2})
rref vrefs vref 1

* 20 MHz clock from 3.5 us, reset release at 4 us and recalibrate held low,
* 50 Ohm sources
* The clock starts once the supplies and the bias are up, which also spares
* the simulator 3.5 us of clock edges.
vclock clock_source 0 pulse(0 {vccd} 3.525u 1n 1n 24n 50n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 4u 0 4.001u {vccd})
rreset reset_source rst_n 50
vrecalibrate recalibrate_source 0 0
rrecalibrate recalibrate_source recalibrate 50

xlogic clk rst_n recalibrate decision cal strobe sign m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 done full_scale vccd 0 rimcalamp_logic_side
xtop inp inm out vref cal strobe sign m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 decision vdda vccd 0 rimcalamp_analog

* KLU is several times faster than the sparse solver on this circuit.
.options klu

* load
cload out 0 2p
rload out vref 10k
cdone done 0 20f
cfull full_scale 0 20f

.include $ROOT/benches/logic_side.inc
.include $ROOT/cells/rimcalamp_analog.spice
