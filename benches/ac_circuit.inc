* The ac bench's circuit: the top with its loop probe, load and test ports
* supplies and reference
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vrefsrc vrefs 0 {vdd/2}
rref vrefs vref 1

* input, 1 kOhm source
vin ins 0 {vdd/2} ac 0
rin ins inp 1k

* the top, Tian probe between the output diamond and the feedback network
xtop inp inm out fbo vref cal strobe sign m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 decision vdda vccd 0 rimcalamp_analog_inner
vprobe out fbo dc 0 ac 0
iprobe 0 fbo dc 0 ac 0

* load
cload out 0 2p
rload out vref 10k

* test ports, open until the control section closes them
* vzm carries the Z current when z is shorted for AC, which gives rx.
iinx 0 inm dc 0 ac 0
iinz 0 xtop.z dc 0 ac 0
vzm xtop.z zshort dc 0
cshortz zshort 0 1f
cshortx inm 0 1f

.include $ROOT/cells/rimcalamp_analog.spice
.include $ROOT/benches/trim_search.inc
