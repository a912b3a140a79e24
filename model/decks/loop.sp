rimcalamp model: the core alone, its neighbours lumped from their block runs

.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
* levels of the trimmed top
.include "$MODEL_LEVELS"
* Rf, Rg and the series switch from the passives' run, the DAC's trimmed
* current and Z admittance from its own run
.include "$MODEL_LUMPED"

vdda vdda 0 {vdd}
vrefsrc vrefs 0 {vdd/2}
rref vrefs vref 1

* bias block in use, its other outputs held at their loads' levels
xbias icfoa idac icomp 0 vdda vdda 0 rimcalamp_bias
vidac idac 0 {idac_level}
vicomp icomp 0 {icomp_level}

* input, 1 kOhm source and the series switch's resistance
vin ins 0 {vdd/2} ac 0
rin ins source_side 1k
rswitch source_side y {switch_resistance}

xcore y x out z icfoa vdda 0 rimcalamp_cfoa

* feedback network, loop probe at zero
vprobe out fbo_break dc 0 ac 0
lbreak fbo_break fbo 1e-12
cbreak fbo 0 1e-18
rf fbo x {rf_resistance}
rg x vref {rg_resistance}

* trim DAC at its trimmed code: current, output conductance to its level, capacitance
itrim 0 z dc {dac_current}
rdac z dac_level {dac_resistance}
vdaclevel dac_level 0 {z_level}
cdac z 0 {dac_capacitance}

* load
cload out 0 2p
rload out vref 10k

* test ports, open until the control section closes them
iinz 0 z dc 0 ac 0
vzm z zshort dc 0
cshortz zshort 0 1f
vxm x xshort dc 0
cshortx xshort 0 1f
rcopy out copy {rf_resistance}
ccopy copy 0 1e-18

.control
set noaskquit
save v(out) v(vref) v(x) v(y) v(z) i(vxm) i(vzm)
op
let value = v(out) - v(vref)
echo "out_level = $&value"

* input diamond into a held X, Z held
alter vin acmag=1
alter cshortz c=1
alter cshortx c=1
ac dec 40 1e5 2e9
wrdata x_held.txt v(y) i(vxm) i(vzm)

* input diamond into the feedback network, Z held
alter cshortx c=1f
ac dec 40 1e5 2e9
wrdata x_free.txt v(y) v(x)
alter vin acmag=0
alter cshortz c=1f

* Z node with X held
alter cshortx c=1
alter iinz acmag=1
ac lin 1 1e7 1e7
wrdata z_x_held.txt v(z)
alter cshortx c=1f

* Z node and output diamond, loop broken at out, which drives a copy of Rf
alter lbreak = 1e6
alter cbreak c=1
alter ccopy c=1
ac dec 40 1e5 2e9
wrdata z_node.txt v(z) v(out)
.endc
.end
