rimcalamp dac_headroom: the trim DAC's output devices against the Z swing

* The DAC drives a voltage source at Z swept over 1.0 to 3.2 V, the rest
* levels of Z over the corners with the output's swing on top. Each state
* sets a code, and every conducting output device of one cell of each bit
* is checked for Vds less Vdsat. Cells of one bit share gate and drain, so
* one device stands for its bit. Device probes need the schematic.

.param calp=0 signbit=1 b0=1 b1=1 b2=1 b3=1 b4=1 b5=1 b6=1 b7=1 b8=1 b9=1

* supplies
vdda vdda 0 {vdd}

* bias block in use, its other outputs loaded by PMOS diodes
xbias icfoa idac icomp 0 vdda vdda 0 rimcalamp_bias
xpcfoa icfoa icfoa vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpcomp icomp icomp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
.nodeset v(xbias.vn)=1.2 v(xbias.vp)=3.4

* code, as the level shifters deliver it
vcal cal 0 {calp*vdd}
vcalb cal_b 0 {(1 - calp)*vdd}
vsign sign 0 {signbit*vdd}
vsignb sign_b 0 {(1 - signbit)*vdd}
vm0 m0 0 {b0*vdd}
vm0b m0_b 0 {(1 - b0)*vdd}
vm1 m1 0 {b1*vdd}
vm1b m1_b 0 {(1 - b1)*vdd}
vm2 m2 0 {b2*vdd}
vm2b m2_b 0 {(1 - b2)*vdd}
vm3 m3 0 {b3*vdd}
vm3b m3_b 0 {(1 - b3)*vdd}
vm4 m4 0 {b4*vdd}
vm4b m4_b 0 {(1 - b4)*vdd}
vm5 m5 0 {b5*vdd}
vm5b m5_b 0 {(1 - b5)*vdd}
vm6 m6 0 {b6*vdd}
vm6b m6_b 0 {(1 - b6)*vdd}
vm7 m7 0 {b7*vdd}
vm7b m7_b 0 {(1 - b7)*vdd}
vm8 m8 0 {b8*vdd}
vm8b m8_b 0 {(1 - b8)*vdd}
vm9 m9 0 {b9*vdd}
vm9b m9_b 0 {(1 - b9)*vdd}

xdac z idac cal cal_b sign sign_b m0 m0_b m1 m1_b m2 m2_b m3 m3_b m4 m4_b
+ m5 m5_b m6 m6_b m7 m7_b m8 m8_b m9 m9_b vdda 0 rimcalamp_trimdac

* Z held by a source, its current is the DAC's output
vz z 0 dc 2

.options klu itl2=200

.control
set noaskquit

set nvds = ".msky130_fd_pr__nfet_g5v0d10v5[vds]"
set nvdsat = ".msky130_fd_pr__nfet_g5v0d10v5[vdsat]"
set nid = ".msky130_fd_pr__nfet_g5v0d10v5[id]"
set pvds = ".msky130_fd_pr__pfet_g5v0d10v5[vds]"
set pvdsat = ".msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
set pid = ".msky130_fd_pr__pfet_g5v0d10v5[id]"
set prefix = "@m.xdac.xinner.x"
* One cell of each bit, and the top unit of each half-LSB stack. Dump
* switches count only in calibration, when they conduct.
set ndevices = ( csn9_0 csn8_0 csn7_0 csn6_0 csn5_0 csn4_0 csn3_0 csn2_0 csn1_0 csn0_0 csnh_0 snz9_0 snz8_0 snz7_0 snz6_0 snz5_0 snz4_0 snz3_0 snz2_0 snz1_0 snz0_0 snh snd9_0 snd8_0 snd7_0 snd6_0 snd5_0 snd4_0 snd3_0 snd2_0 snd1_0 snd0_0 )
set pdevices = ( csp9_0 csp8_0 csp7_0 csp6_0 csp5_0 csp4_0 csp3_0 csp2_0 csp1_0 csp0_0 csph_0 spz9_0 spz8_0 spz7_0 spz6_0 spz5_0 spz4_0 spz3_0 spz2_0 spz1_0 spz0_0 sph spd9_0 spd8_0 spd7_0 spd6_0 spd5_0 spd4_0 spd3_0 spd2_0 spd1_0 spd0_0 )


* states: sink full scale, source full scale, both at mid code, and
* calibration at mid code with the other cells on the dump
set states = ( sink_full source_full sink_mid source_mid cal_mid )
set signs = ( 1 0 1 0 1 )
set codes = ( 1023 1023 512 512 512 )
set cals = ( 0 0 0 0 1 )

let worst = 10
let k = 0
foreach state $states
  let k = k + 1
  alterparam signbit = $signs[$&k]
  alterparam calp = $cals[$&k]
  set code = $codes[$&k]
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let bit_value = floor($code / 2^$bit) - 2*floor($code / 2^($bit + 1))
    alterparam b$bit = $&bit_value
  end
  reset
  * reset drops the save list
  foreach name $ndevices
    save $prefix$name$nvds $prefix$name$nvdsat $prefix$name$nid
  end
  foreach name $pdevices
    save $prefix$name$pvds $prefix$name$pvdsat $prefix$name$pid
  end
  save i(vz) v(vdda) v(xdac.xinner.nfloor) v(xdac.xinner.pfloor)
  dc vz 1.0 3.2 0.1

  * A device conducts if it carries a tenth of an LSB. The LSB is read
  * in the first state only, since bit 0 is off at mid code.
  * A variable keeps it, as vectors stay with their run's plot.
  if k = 1
    let lsb = abs(@m.xdac.xinner.xcsn0_0.msky130_fd_pr__nfet_g5v0d10v5[id][11]) + abs(@m.xdac.xinner.xcsp0_0.msky130_fd_pr__pfet_g5v0d10v5[id][11])
    set lsb_amp = $&lsb
  end
  let floor = $lsb_amp/10
  let state_worst = 10
  set worst_device = none
  foreach name $ndevices
    let vds = $prefix$name$nvds
    let vdsat = $prefix$name$nvdsat
    let id = $prefix$name$nid
    let margin = abs(vds) - abs(vdsat) + 10*(abs(id) lt floor)
    let lowest = vecmin(margin)
    if lowest < state_worst
      let state_worst = lowest
      set worst_device = $name
    end
  end
  foreach name $pdevices
    let vds = $prefix$name$pvds
    let vdsat = $prefix$name$pvdsat
    let id = $prefix$name$pid
    let margin = abs(vds) - abs(vdsat) + 10*(abs(id) lt floor)
    let lowest = vecmin(margin)
    if lowest < state_worst
      let state_worst = lowest
      set worst_device = $name
    end
  end
  let worst = min(worst, state_worst)

  let current = -i(vz)
  let last = length(current) - 1
  let middle = 11
  let current_ua = 1e6*current[middle]
  let change_pct = 100*(current[last] - current[0])/abs(current[middle])
  let rout_mohm = abs(2.2/(current[last] - current[0]))/1e6
  let nfloor = v(xdac.xinner.nfloor)[middle]
  let pfloor_drop = v(vdda)[middle] - v(xdac.xinner.pfloor)[middle]
  echo "current_ua_$state = $&current_ua"
  echo "change_pct_$state = $&change_pct"
  echo "rout_mohm_$state = $&rout_mohm"
  echo "margin_v_$state = $&state_worst"
  echo "worst device in $state: $worst_device"
  echo "nfloor_v_$state = $&nfloor"
  echo "pfloor_drop_v_$state = $&pfloor_drop"
end
echo "margin_min_v = $&worst"
.endc
.end
