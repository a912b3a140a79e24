rimcalamp thd: calibration, then a 1 MHz sine for 1 Vpp at out

* 133 mV peak at the input from 8.2 us, for at least 0.5 V peak at out where the
* gain is lowest (3.8 at 1 MHz at ff_hot and fs_hot)
* Out moves by about 0.1 V when the DAC leaves its calibration steering at
* done (near 6.6 us), and at ss_hot it comes within 0.1 mV of its final level
* only at about 8 us.
vin input_source 0 dc {vdd/2} sin({vdd/2} 0.133 1meg 8.2u 0 0)
rin input_source inp 1k

.include $ROOT/benches/whole_circuit.inc

* Default tolerances. On the leaf wiring at tt and 4.5 V, reltol of 1e-3, 1e-4
* and 1e-5 gave the same THD within 0.1 dB.

.control
set noaskquit

* ngspice cuts trtol to 1 for a circuit with XSPICE devices; 7 is its usual value.
set xtrtol=7
save v(out) v(vref) v(done)
tran 1n 11.2u 0 2n

meas tran t_done when v(done)=0.7 rise=1
meas tran out_before avg v(out) from=7.9u to=8.15u
meas tran vref_before avg v(vref) from=7.9u to=8.15u
let out_dc_mv = 1000*(out_before - vref_before)
echo "out_dc_mv = $&out_dc_mv"
let t_done_us = 1e6*t_done
echo "t_done_us = $&t_done_us"

* the last two cycles go to the post script
linearize v(out)
wrdata sine.txt v(out)
.endc
.end
