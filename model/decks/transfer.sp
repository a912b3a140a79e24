rimcalamp model: DC transfer of the trimmed top, for its weak nonlinearity

.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
* the kit's buffers that drive the trim code
.include "$KIT_CELLS"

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
.include $ROOT/benches/trim_search.inc

.control
* The fit reads harmonics near -90 dBc, under the default tolerances.
option reltol=1e-6 vntol=1e-9 abstol=1e-14
let low = v(vref) - 0.2
let high = v(vref) + 0.2
save v(out) v(vref) v(inp) v(inm) v(xtop.xinner.y) v(xtop.xinner.z)
dc vin $&low $&high 0.01
wrdata transfer.txt v(out) v(vref) v(inp) v(inm) v(xtop.xinner.y) v(xtop.xinner.z)
.endc
.end
