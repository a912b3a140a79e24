rimcalamp drift: offset drift with temperature and supply, trim code held

* supplies and reference
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vrefsrc vrefs 0 {vdd/2}
rref vrefs vref 1

* input, 1 kOhm source, at vref
vin ins 0 {vdd/2}
rin ins inp 1k

xtop inp inm out vref cal strobe sign m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 decision vdda vccd 0 rimcalamp_analog

* load
cload out 0 2p
rload out vref 10k

* the corner's temperature, read back in the control section
btemperature temperature 0 v=temper

.include $ROOT/cells/rimcalamp_analog.spice
.include $ROOT/benches/trim_search.inc

.options klu

.control
* input-referred offset, out against vref over the gain of 4
let offset_uv = 250e3*(v(out) - v(vref))
echo "offset_uv = $&offset_uv"
let corner_temperature = v(temperature)
set corner_temperature = "$&corner_temperature"

* 5 K either side, code held
let warm = $corner_temperature + 5
let cool = $corner_temperature - 5
set warm = "$&warm"
set cool = "$&cool"
option temp = $warm
op
let offset_warm_uv = 250e3*(v(out) - v(vref))
set offset_warm_uv = "$&offset_warm_uv"
option temp = $cool
op
let offset_cool_uv = 250e3*(v(out) - v(vref))
set offset_cool_uv = "$&offset_cool_uv"
option temp = $corner_temperature
let drift_signed_uv_per_k = ($offset_warm_uv - $offset_cool_uv)/10
let drift_uv_per_k = abs(drift_signed_uv_per_k)
echo "offset_warm_uv = $offset_warm_uv"
echo "offset_cool_uv = $offset_cool_uv"
echo "drift_signed_uv_per_k = $&drift_signed_uv_per_k"
echo "drift_uv_per_k = $&drift_uv_per_k"

* 4.5 and 5.5 V, with vref and the input at mid-rail as in the product
alter vdda dc = 4.5
alter vrefsrc dc = 2.25
alter vin dc = 2.25
op
let offset_low_uv = 250e3*(v(out) - v(vref))
set offset_low_uv = "$&offset_low_uv"
alter vdda dc = 5.5
alter vrefsrc dc = 2.75
alter vin dc = 2.75
op
let offset_high_uv = 250e3*(v(out) - v(vref))
set offset_high_uv = "$&offset_high_uv"
let supply_signed_uv_per_v = $offset_high_uv - $offset_low_uv
let supply_uv_per_v = abs(supply_signed_uv_per_v)
echo "offset_low_supply_uv = $offset_low_uv"
echo "offset_high_supply_uv = $offset_high_uv"
echo "supply_signed_uv_per_v = $&supply_signed_uv_per_v"
echo "supply_uv_per_v = $&supply_uv_per_v"
.endc
.end
