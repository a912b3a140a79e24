rimcalamp gain: closed-loop DC gain after a DC trim search

* supplies and reference
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vrefsrc vrefs 0 {vdd/2}
rref vrefs vref 1

* input, 1 kOhm source, swept about vref once the trim is found
vin ins 0 {vdd/2}
rin ins inp 1k

xtop inp inm out vref cal strobe sign m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 decision vdda vccd 0 rimcalamp_analog

* load
cload out 0 2p
rload out vref 10k

.include $ROOT/cells/rimcalamp_analog.spice
.include $ROOT/benches/trim_search.inc

.options klu

.control
* Two points of one sweep about vref, read at the input pin, after the
* source resistor and the series switch's input current
let low = v(vrefs) - 0.1
let high = v(vrefs) + 0.1
set low = "$&low"
set high = "$&high"
dc vin $low $high 0.2
let gain = (v(out)[1] - v(out)[0])/(v(inp)[1] - v(inp)[0])
echo "gain = $&gain"
.endc
.end
