rimcalamp bias start-up and settling
.param tramp=1u
* default tolerances leave about 1% of noise on currents into pF gate lines
.option reltol=1e-5 vntol=1e-8 abstol=1e-13

vsupply vdda 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vground vss 0 0
vtramp ptramp 0 {tramp}
rtramp ptramp 0 1meg

* calh high and calh_b low, the controller's reset state, which bypasses
* the gate filter
vmsupply vdda vdda_bias 0
xbias icfoa_out idac_out icomp_out vdda vss vdda_bias vss rimcalamp_bias

vmcfoa icfoa_out icfoa_in 0
vmdac idac_out idac_in 0
vmcomp icomp_out icomp_in 0

* loads
ecm vcm 0 vdda 0 0.5
xcfoa vcm x out z icfoa_in vdda vss rimcalamp_cfoa
xfeedback out x vcm vss rimcalamp_feedback
rl out vcm 10k
cl out vss 2p
* the controller's reset state: calibration, sign low, code zero
xdac z idac_in vdda vss vss vdda
+ vss vdda vss vdda vss vdda vss vdda vss vdda
+ vss vdda vss vdda vss vdda vss vdda vss vdda
+ vdda vss rimcalamp_trimdac
einp inp 0 vdda 0 0.502
xcomp inp vcm icomp_in vdda vss vss vdda decision vdda vss rimcalamp_comparator

* unit PMOS mirrors on each gate line: the current a block receives
xpcfoa pcfoa icfoa_in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
vpcfoa pcfoa 0 0
xpdac pdac idac_in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
vpdac pdac 0 0
xpcomp pcomp icomp_in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
vpcomp pcomp 0 0

* started state for the reference operating point
.nodeset v(xbias.vn)=1.2 v(xbias.vd)=1.2 v(xbias.vnf)=1.2 v(xbias.vp)=3.4

.control
set noaskquit
save all @m.xbias.xms.msky130_fd_pr__nfet_g5v0d10v5[id]

* final values from the started operating point at full supply
op
let tramp = v(ptramp)
set started = 1
let f1 = abs(i(vmcfoa))
let f2 = abs(i(vmdac))
let f3 = abs(i(vmcomp))
let f4 = abs(i(vpcfoa))
let f5 = abs(i(vpdac))
let f6 = abs(i(vpcomp))
set finals = ( "$&f1" "$&f2" "$&f3" "$&f4" "$&f5" "$&f6" )
if f1 < 8e-6 | f2 < 8e-6 | f3 < 4e-6
  echo no start: the reference operating point is not the started one
  set started = 0
end
let value = abs(@m.xbias.xms.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e6
echo startup_op_ua = "$&value"

* ramp, then five microseconds at full supply
let tstop = tramp + 5u
let tstep = tstop / 2000
set tramp = "$&tramp"
tran $&tstep $&tstop

let tramp = $tramp
let last_point = length(time) - 1
let index = vector(length(time))
let settle_out = 0
let settle_load = 0
let settle_fine = 0
let ended = 1
let k = 0
foreach name vmcfoa vmdac vmcomp vpcfoa vpdac vpcomp
  let k = k + 1
  let final = $finals[$&k]
  let error = abs(abs(i($name)) - final) / final
  let leave = vecmax((error gt 0.05) * index)
  let leave_fine = vecmax((error gt 0.005) * index)
  let settle = time[min(leave + 1, last_point)] - tramp
  let settle_fine = max(settle_fine, time[min(leave_fine + 1, last_point)] - tramp)
  if k <= 3
    let settle_out = max(settle_out, settle)
  else
    let settle_load = max(settle_load, settle)
  end
  let end_error = error[last_point]
  echo $name end error against the started value "$&end_error"
  if error[last_point] > 0.05
    echo no start: $name ends the ramp run more than 5% off its started value
    let ended = 0
  end
end

let settle_out_us = max(settle_out, 0) * 1e6
let settle_load_us = max(settle_load, 0) * 1e6
let settle_fine_us = max(settle_fine, 0) * 1e6
let settle_us = max(settle_out_us, settle_load_us)
if $started = 0 | ended = 0
  echo no start: the reference did not start, so settle_us is set to 1000
  let settle_us = 1000
end

let icfoa_ua = $finals[1] * 1e6
let idac_ua = $finals[2] * 1e6
let icomp_ua = $finals[3] * 1e6
let startup_ua = abs(@m.xbias.xms.msky130_fd_pr__nfet_g5v0d10v5[id][last_point]) * 1e6
let tramp_us = tramp * 1e6
let idd_ua = (abs(i(vmsupply)[last_point]) + abs(i(vmcfoa)[last_point]) + abs(i(vmdac)[last_point]) + abs(i(vmcomp)[last_point])) * 1e6
echo tramp_us = "$&tramp_us"
echo settle_us = "$&settle_us"
echo settle_out_us = "$&settle_out_us"
echo settle_load_us = "$&settle_load_us"
echo settle_fine_us = "$&settle_fine_us"
echo icfoa_ua = "$&icfoa_ua"
echo idac_ua = "$&idac_ua"
echo icomp_ua = "$&icomp_ua"
echo startup_ua = "$&startup_ua"
echo idd_ua = "$&idd_ua"
.endc
.end
