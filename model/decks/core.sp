rimcalamp model: core and trim DAC fed from the bias block, Z held

.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
* levels of the trimmed top
.include "$MODEL_LEVELS"
* the model's weights of X and Z at out
.include "$MODEL_WEIGHTS"

vdda vdda 0 {vdd}
vrefsrc vref 0 {vdd/2}

* bias in use, the comparator's output held at its load's level in the trimmed top
xbias icfoa idac icomp 0 vdda vdda 0 rimcalamp_bias
vicomp icomp 0 {icomp_level}

* core, Y at vref, Z held at its level in the trimmed top
* X carries a DC current from an ideal source, open to AC. It starts at
* zero, with the DAC at code zero in calibration mode, for the untrimmed
* offset.
xcore vref x out z icfoa vdda 0 rimcalamp_cfoa
ix x 0 dc 0 ac 0
vz z 0 {z_level}
cload out 0 2p
rload out vref 10k
xdac z idac cal cal_bar sign sign_bar m0 mbar0 m1 mbar1 m2 mbar2 m3 mbar3 m4 mbar4 m5 mbar5 m6 mbar6 m7 mbar7 m8 mbar8 m9 mbar9 vdda 0 rimcalamp_trimdac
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

* The diamond's noise at X and the noise current into Z share devices,
* so they are summed as the model refers them to out before .noise.
bout model_out 0 v = {gain_weight}*(v(x) - v(vref)) + {z_weight}*i(vz)
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k noisy=0

* KLU gives wrong .noise results.
.options sparse

.control
set noaskquit
op
let value = v(x) - v(vref)
echo "diamond_offset = $&value"
let value = i(vz)
echo "z_current = $&value"

* the trimmed state, with its X current, code, sign and half-LSB source
alter ix dc=$x_current
alter vcal dc=0
alter vcalbar dc=$vdd_level
if $trim_sign = 1
  alter vsign dc=$vdd_level
  alter vsignbar dc=0
end
if $b0 = 1
  alter vm0 dc=$vdd_level
  alter vmbar0 dc=0
end
if $b1 = 1
  alter vm1 dc=$vdd_level
  alter vmbar1 dc=0
end
if $b2 = 1
  alter vm2 dc=$vdd_level
  alter vmbar2 dc=0
end
if $b3 = 1
  alter vm3 dc=$vdd_level
  alter vmbar3 dc=0
end
if $b4 = 1
  alter vm4 dc=$vdd_level
  alter vmbar4 dc=0
end
if $b5 = 1
  alter vm5 dc=$vdd_level
  alter vmbar5 dc=0
end
if $b6 = 1
  alter vm6 dc=$vdd_level
  alter vmbar6 dc=0
end
if $b7 = 1
  alter vm7 dc=$vdd_level
  alter vmbar7 dc=0
end
if $b8 = 1
  alter vm8 dc=$vdd_level
  alter vmbar8 dc=0
end
if $b9 = 1
  alter vm9 dc=$vdd_level
  alter vmbar9 dc=0
end
op
let value = v(x) - v(vref)
echo "trimmed_x = $&value"
let value = i(vz)
echo "trimmed_z_current = $&value"
noise v(model_out) vnoise lin 1 1e6 1e6 1
print all > core_noise.txt
.endc
.end
