rimcalamp model: trim DAC fed from the bias block, Z held

.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
* levels of the trimmed top
.include "$MODEL_LEVELS"

vdda vdda 0 {vdd}

* bias in calibration, its other outputs held at their loads' levels in the trimmed top
xbias icfoa idac icomp vdda 0 vdda 0 rimcalamp_bias
vicfoa icfoa 0 {icfoa_level}
vicomp icomp 0 {icomp_level}

* Z held at its level in the trimmed top
* Calibration mode, sign low, code zero, as the controller leaves reset.
xdac z idac cal cal_bar sign sign_bar m0 mbar0 m1 mbar1 m2 mbar2 m3 mbar3 m4 mbar4 m5 mbar5 m6 mbar6 m7 mbar7 m8 mbar8 m9 mbar9 vdda 0 rimcalamp_trimdac
vz z 0 dc {z_level} ac 0
vcal cal 0 {vdd}
vcalbar cal_bar 0 0
vsign sign 0 0
vsignbar sign_bar 0 {vdd}
vm0 m0 0 0
vmbar0 mbar0 0 {vdd}
vm1 m1 0 0
vmbar1 mbar1 0 {vdd}
vm2 m2 0 0
vmbar2 mbar2 0 {vdd}
vm3 m3 0 0
vmbar3 mbar3 0 {vdd}
vm4 m4 0 0
vmbar4 mbar4 0 {vdd}
vm5 m5 0 0
vmbar5 mbar5 0 {vdd}
vm6 m6 0 0
vmbar6 mbar6 0 {vdd}
vm7 m7 0 0
vmbar7 mbar7 0 {vdd}
vm8 m8 0 0
vmbar8 mbar8 0 {vdd}
vm9 m9 0 0
vmbar9 mbar9 0 {vdd}

.control
set noaskquit
op
let high = v(vdda)
set high = "$&high"

* zero code and each bit alone, both signs, in calibration mode, then
* zero code in use, which adds the half-LSB source. i(vz) is the current
* that the DAC drives into Z.
foreach sign_level 0 1
  if $sign_level = 1
    alter vsign dc=$high
    alter vsignbar dc=0
  end
  alter vcal dc=$high
  alter vcalbar dc=0
  op
  let value = i(vz)
  echo "dac $sign_level zero = $&value"
  foreach k 0 1 2 3 4 5 6 7 8 9
    alter vm$k dc=$high
    alter vmbar$k dc=0
    op
    let value = i(vz)
    echo "dac $sign_level bit$k = $&value"
    alter vm$k dc=0
    alter vmbar$k dc=$high
  end
  alter vcal dc=0
  alter vcalbar dc=$high
  op
  let value = i(vz)
  echo "dac $sign_level zero_in_use = $&value"
end

* full scale in calibration mode, against the sum of its bits
alter vcal dc=$high
alter vcalbar dc=0
foreach k 0 1 2 3 4 5 6 7 8 9
  alter vm$k dc=$high
  alter vmbar$k dc=0
end
foreach sign_level 1 0
  if $sign_level = 0
    alter vsign dc=0
    alter vsignbar dc=$high
  end
  op
  let value = i(vz)
  echo "dac $sign_level full = $&value"
end

* the trimmed top's code in use: the current into Z, and Z's admittance
* into the DAC (minus i(vz)) at 100 kHz and 10 MHz
alter vcal dc=0
alter vcalbar dc=$high
if $trim_sign = 1
  alter vsign dc=$high
  alter vsignbar dc=0
end
if $b0 = 0
  alter vm0 dc=0
  alter vmbar0 dc=$high
end
if $b1 = 0
  alter vm1 dc=0
  alter vmbar1 dc=$high
end
if $b2 = 0
  alter vm2 dc=0
  alter vmbar2 dc=$high
end
if $b3 = 0
  alter vm3 dc=0
  alter vmbar3 dc=$high
end
if $b4 = 0
  alter vm4 dc=0
  alter vmbar4 dc=$high
end
if $b5 = 0
  alter vm5 dc=0
  alter vmbar5 dc=$high
end
if $b6 = 0
  alter vm6 dc=0
  alter vmbar6 dc=$high
end
if $b7 = 0
  alter vm7 dc=0
  alter vmbar7 dc=$high
end
if $b8 = 0
  alter vm8 dc=0
  alter vmbar8 dc=$high
end
if $b9 = 0
  alter vm9 dc=0
  alter vmbar9 dc=$high
end
op
let value = i(vz)
echo "dac trimmed = $&value"
alter vz acmag=1
ac lin 1 1e5 1e5
let value = real(-i(vz))
echo "dac conductance = $&value"
ac lin 1 1e7 1e7
let value = imag(-i(vz))/(2*pi*1e7)
echo "dac capacitance = $&value"
.endc
.end
