rimcalamp cal: power-up, calibration, idle window and input step on the whole circuit

* The input is held well away from vref until calibration is over, so that
* a leaky series switch shows up as offset. The level is drawn per run from
* the seed: near ground, a volt below vref, or a volt above it.
.param hold_draw = {unif(1, 0.999)}
.param hold_level = {hold_draw < 0.667 ? 0.2 : (hold_draw < 1.333 ? vdd/2 - 1 : vdd/2 + 1)}
vin input_source 0 pwl(0 0 1u {hold_level} 7.25u {hold_level} 7.27u {vdd/2} 7.95u {vdd/2} 7.955u {vdd/2 + 0.1})
rin input_source inp 1k

.include $ROOT/benches/whole_circuit.inc

.control
set noaskquit

* ngspice cuts trtol to 1 for a circuit with XSPICE devices; 7 is its usual value.
set xtrtol=7
save v(out) v(vref) v(inp) v(input_source) v(vccd) v(rst_n) v(done) v(full_scale) v(sign) v(m0) v(m1) v(m2) v(m3) v(m4) v(m5) v(m6) v(m7) v(m8) v(m9) v(xtop.xinner.xdac.xinner.ngate) v(xtop.xinner.xdac.xinner.pgate) i(vdda)
tran 10n 8.45u

* raw offset, in reset with the code at zero and Y shorted to vref
meas tran out_raw avg v(out) from=3.7u to=3.95u
meas tran vref_raw avg v(vref) from=3.7u to=3.95u
let offset_raw_mv = 1000*(out_raw - vref_raw)/4

* calibration time
meas tran t_release when v(rst_n)=0.7 rise=1
meas tran t_done when v(done)=0.7 rise=1
let cycles = ceil((t_done - t_release)/50n)

* offset after calibration, idle window
meas tran out_idle avg v(out) from=7.55u to=7.9u
meas tran vref_idle avg v(vref) from=7.55u to=7.9u
meas tran inp_idle avg v(inp) from=7.55u to=7.9u
let offset_mv = 1000*abs(out_idle - vref_idle)/4
let offset_signed_mv = 1000*(out_idle - vref_idle)/4

* drift of out against vref across each window: the slope of a straight-line
* fit times the window's length, from the first moment about the window's centre
let offset_wave = v(out) - v(vref)
let idle_moment_wave = (time - 7.725e-6)*offset_wave
let step_moment_wave = (time - 8.25e-6)*offset_wave
meas tran idle_moment integ idle_moment_wave from=7.55u to=7.9u
meas tran step_moment integ step_moment_wave from=8.1u to=8.4u
let idle_drift_uv = 1e6*abs(12*idle_moment/(0.35e-6)^2)
let step_drift_uv = 1e6*abs(12*step_moment/(0.3e-6)^2)

* supply current after calibration
meas tran idd_idle avg i(vdda) from=7.55u to=7.9u
let idd_ma = -1000*idd_idle

* gain, from the input step
meas tran out_step avg v(out) from=8.1u to=8.4u
meas tran inp_step avg v(inp) from=8.1u to=8.4u
let gain = (out_step - out_idle)/(inp_step - inp_idle)

* settling of the step to 0.1% and 0.01%, from the input's step at 7.95 us
meas tran out_final avg v(out) from=8.35u to=8.45u
let settle_wave = abs(v(out) - out_final)/abs(out_final - out_idle)
meas tran t_settle_0p1 when settle_wave=1e-3 cross=LAST from=7.95u to=8.45u
meas tran t_settle_0p01 when settle_wave=1e-4 cross=LAST from=7.95u to=8.45u
let settle_0p1_ns = 1e9*(t_settle_0p1 - 7.95e-6)
let settle_0p01_ns = 1e9*(t_settle_0p01 - 7.95e-6)

* final code
meas tran logic_rail find v(vccd) at=7.5u
let trim_code = 0
foreach k 0 1 2 3 4 5 6 7 8 9
  meas tran level_$k find v(m$k) at=7.5u
  let trim_code = trim_code + (level_$k gt logic_rail/2)*2^$k
end
meas tran sign_level find v(sign) at=7.5u
meas tran full_level find v(full_scale) at=7.5u
let trim_sign = sign_level gt logic_rail/2
let full_scale = full_level gt logic_rail/2

* drift of the DAC's gate lines from reset release to the idle window
meas tran ngate_release find v(xtop.xinner.xdac.xinner.ngate) at=4u
meas tran ngate_idle find v(xtop.xinner.xdac.xinner.ngate) at=7.5u
meas tran pgate_release find v(xtop.xinner.xdac.xinner.pgate) at=4u
meas tran pgate_idle find v(xtop.xinner.xdac.xinner.pgate) at=7.5u
let ngate_drift_uv = 1e6*(ngate_idle - ngate_release)
let pgate_drift_uv = 1e6*(pgate_idle - pgate_release)

meas tran inp_hold_v find v(input_source) at=5u
echo "cycles = $&cycles"
echo "offset_mv = $&offset_mv"
echo "offset_signed_mv = $&offset_signed_mv"
echo "offset_raw_mv = $&offset_raw_mv"
echo "gain = $&gain"
echo "idd_ma = $&idd_ma"
echo "settle_0p1_ns = $&settle_0p1_ns"
echo "settle_0p01_ns = $&settle_0p01_ns"
echo "idle_drift_uv = $&idle_drift_uv"
echo "step_drift_uv = $&step_drift_uv"
echo "trim_code = $&trim_code"
echo "trim_sign = $&trim_sign"
echo "full_scale = $&full_scale"
echo "ngate_drift_uv = $&ngate_drift_uv"
echo "pgate_drift_uv = $&pgate_drift_uv"
echo "inp_hold_v = $&inp_hold_v"

* out and the code against time, for the datasheet
linearize v(out) v(vref) v(done) v(sign) v(m9) v(m8) v(m7) v(m6) v(m5) v(m4) v(m3) v(m2) v(m1) v(m0)
wrdata calibration.txt v(out) v(vref) v(done) v(sign) v(m9) v(m8) v(m7) v(m6) v(m5) v(m4) v(m3) v(m2) v(m1) v(m0)
.endc
.end
