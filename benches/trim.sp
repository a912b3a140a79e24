rimcalamp trim: the DAC's full scale against the untrimmed offset

* supplies and reference
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vrefsrc vrefs 0 {vdd/2}
rref vrefs vref 1

* input, 1 kOhm source
vin ins 0 {vdd/2}
rin ins inp 1k

xtop inp inm out vref cal strobe sign m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 decision vdda vccd 0 rimcalamp_analog

* load
cload out 0 2p
rload out vref 10k

.include $ROOT/cells/rimcalamp_analog.spice
.include $ROOT/benches/trim_sources.inc

.options klu

.control
set noaskquit

* The code's sources are altered in place, since alterparam would need a
* reset that parses the whole circuit again at every step.

* code zero, Y shorted to vref
op
let logic_level = v(vccd)
set logic_level = "$&logic_level"
let out_zero = v(out) - v(vref)
set out_zero = "$&out_zero"
set trim_sign = 0
if out_zero > 0
  set trim_sign = 1
end

* full scale of that sign
let level = $trim_sign*$logic_level
alter vsign dc = $&level
foreach k 9 8 7 6 5 4 3 2 1 0
  alter vb$k dc = $logic_level
end
op
let out_full = v(out) - v(vref)
set out_full = "$&out_full"

* The LSB is read 64 codes apart about the code that nulls out, found as
* the controller finds it, so that out stays inside its swing.
set trim_code = 0
foreach weight 512 256 128 64 32 16 8 4 2 1
  let trial = $trim_code + $weight
  set trial = "$&trial"
  foreach k 9 8 7 6 5 4 3 2 1 0
    let level = (floor($trial / 2^$k) - 2*floor($trial / 2^($k + 1)))*$logic_level
    alter vb$k dc = $&level
  end
  op
  let residual = (v(out) - v(vref))*(2*$trim_sign - 1)
  if residual > 0
    set trim_code = $trial
  end
end
let code_low = max(min($trim_code - 32, 959), 0)
set code_low = "$&code_low"
foreach k 9 8 7 6 5 4 3 2 1 0
  let level = (floor($code_low / 2^$k) - 2*floor($code_low / 2^($k + 1)))*$logic_level
  alter vb$k dc = $&level
end
op
let out_low = v(out) - v(vref)
set out_low = "$&out_low"
let code_high = $code_low + 64
set code_high = "$&code_high"
foreach k 9 8 7 6 5 4 3 2 1 0
  let level = (floor($code_high / 2^$k) - 2*floor($code_high / 2^($k + 1)))*$logic_level
  alter vb$k dc = $&level
end
op
let out_high = v(out) - v(vref)
set out_high = "$&out_high"

let offset_zero_code_mv = 1000*$out_zero/4
* The full scale drives out past vref, often into its swing limit, so the
* margin is how far out lands beyond vref, referred to the input.
let range_margin_mv = -1000*$out_full*(2*$trim_sign - 1)/4
* LSB at gain 4, referred to the input, and the full scale that it spans
let lsb_mv = 1000*($out_low - $out_high)*(2*$trim_sign - 1)/(4*64)
let full_scale_mv = 1023*lsb_mv
* Gain 8 halves Rf || Rg, so the same trim current spans half the offset.
let full_scale_gain8_mv = full_scale_mv/2
echo "offset_zero_code_mv = $&offset_zero_code_mv"
echo "range_margin_mv = $&range_margin_mv"
echo "lsb_mv = $&lsb_mv"
echo "full_scale_mv = $&full_scale_mv"
echo "full_scale_gain8_mv = $&full_scale_gain8_mv"
echo "trim_code = $trim_code"
.endc
.end
