rimcalamp dac_loops: loop gain of the trim DAC's two reference loops

* Each loop is opened at the gate of its loop follower, a pure gate, so
* the break loads nothing. The gain node keeps the follower's DC level
* through a large inductor, and the test signal rides on it. The loop gain
* is then the negated voltage at the gain node.

* supplies
vdda vdda 0 {vdd}

* bias block in calibration, its other outputs loaded by PMOS diodes
xbias icfoa idac icomp vdda 0 vdda 0 rimcalamp_bias
xpcfoa icfoa icfoa vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpcomp icomp icomp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* code 512 sinking and Z held at mid supply, in use and then in
* calibration, where the helper followers' gates load the drive nodes
vlow low 0 0
vhigh high 0 {vdd}
vz z 0 {vdd/2}
.param calp = 0
vcal cal 0 {calp*vdd}
vcalb cal_b 0 {(1 - calp)*vdd}

xdac z idac cal cal_b high low low high low high low high low high low high low high low high low high low high high low
+ vdda 0 ndrive nfollow pdrive pfollow rimcalamp_trimdac_inner

* loop breaks
lnbreak ndrive nheld 1g
cnheld nheld 0 1
vntest nfollow nheld dc 0 ac 0
lpbreak pdrive pheld 1g
cpheld pheld 0 1
vptest pfollow pheld dc 0 ac 0

.include $ROOT/cells/rimcalamp_trimdac.spice

.options klu

.control
set noaskquit
* control variables carry the worst margins, as each run starts a new plot
set n_worst = 360
set p_worst = 360
foreach calibrating 0 1
  set state = use
  if $calibrating = 1
    set state = calibration
    alterparam calp = 1
    reset
  end
  op
  let ndrive_v = v(ndrive)
  let pdrive_drop_v = v(vdda) - v(pdrive)
  echo "ndrive_v_$state = $&ndrive_v"
  echo "pdrive_drop_v_$state = $&pdrive_drop_v"

  * one loop driven at a time; each ac run makes a new plot, so print at once
  alter vptest ac = 0
  alter vntest ac = 1
  ac dec 50 10 1e9
  let loop = -v(ndrive)
  let magnitude_db = db(loop)
  let phase_deg = 180/pi*cph(loop)
  meas ac n_gain_db find magnitude_db at=10
  meas ac n_unity_hz when magnitude_db=0 fall=1
  meas ac n_unity_phase find phase_deg when magnitude_db=0 fall=1
  let n_state_pm = 180 + n_unity_phase
  let n_unity_mhz = n_unity_hz/1e6
  echo "n_unity_mhz_$state = $&n_unity_mhz"
  echo "n_pm_deg_$state = $&n_state_pm"
  if n_state_pm < $n_worst
    set n_worst = "$&n_state_pm"
  end

  alter vntest ac = 0
  alter vptest ac = 1
  ac dec 50 10 1e9
  let loop = -v(pdrive)
  let magnitude_db = db(loop)
  let phase_deg = 180/pi*cph(loop)
  meas ac p_gain_db find magnitude_db at=10
  meas ac p_unity_hz when magnitude_db=0 fall=1
  meas ac p_unity_phase find phase_deg when magnitude_db=0 fall=1
  let p_state_pm = 180 + p_unity_phase
  let p_unity_mhz = p_unity_hz/1e6
  echo "p_unity_mhz_$state = $&p_unity_mhz"
  echo "p_pm_deg_$state = $&p_state_pm"
  if p_state_pm < $p_worst
    set p_worst = "$&p_state_pm"
  end
end
* the rows take the worse of the two states
echo "n_pm_deg = $n_worst"
echo "p_pm_deg = $p_worst"
.endc
.end
