rimcalamp model: the trimmed top, its closed loop and the core's small-signal responses

.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
* the kit's buffers that drive the trim code
.include "$KIT_CELLS"
* feedback_load, Rf from the passives' run
.include "$MODEL_FEEDBACK"

* supplies and reference
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vrefsrc vrefs 0 {vdd/2}
rref vrefs vref 1

* input, 1 kOhm source, noiseless as in the noise bench
vin ins 0 {vdd/2} ac 0
rin ins inp 1k noisy=0

* the top as the ac bench wires it, loop probe at zero
xtop inp inm out fbo vref cal strobe sign m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 decision vdda vccd 0 rimcalamp_analog_inner
vprobe out fbo_break dc 0 ac 0
iprobe 0 fbo dc 0 ac 0

* load
cload out 0 2p
rload out vref 10k

* test ports, open until the control section closes them
* X and Z are held through zero-volt sources that carry their currents.
iinz 0 xtop.z dc 0 ac 0
vzm xtop.z zshort dc 0
cshortz zshort 0 1f
vxm inm xshort dc 0
cshortx xshort 0 1f

* The loop breaks at out for AC only. The inductor keeps the operating
* point, the capacitor holds the feedback network's top, and out drives a
* copy of Rf into X, which sits near AC ground.
lbreak fbo_break fbo 1e-12
cbreak fbo 0 1e-18
rcopy out copy {feedback_load}
ccopy copy 0 1e-18

.include $ROOT/cells/rimcalamp_analog.spice
.include $ROOT/benches/trim_search.inc

* KLU gives wrong .noise results.
.options sparse

.control
save v(out) v(vref) v(inm) v(xtop.y) v(xtop.z) i(vxm) i(vzm)

* closed loop from the input, as the ac bench
alter vin acmag=1
ac dec 40 1e5 2e9
wrdata closed_loop.txt v(out) v(vref)

* input diamond into a held X, Z held
alter cshortz c=1
alter cshortx c=1
ac dec 40 1e5 2e9
wrdata x_held.txt v(xtop.y) i(vxm) i(vzm)

* input diamond into the feedback network, Z held
alter cshortx c=1f
ac dec 40 1e5 2e9
wrdata x_free.txt v(xtop.y) v(inm)
alter vin acmag=0
alter cshortz c=1f

* Z node with X held, as the ac bench reads Cz
alter cshortx c=1
alter iinz acmag=1
ac lin 1 1e7 1e7
wrdata z_x_held.txt v(xtop.z)
alter cshortx c=1f

* Z node and output diamond, loop broken at out
alter lbreak = 1e6
alter cbreak c=1
alter ccopy c=1
ac dec 40 1e5 2e9
wrdata z_node.txt v(xtop.z) v(out)
alter iinz acmag=0
alter lbreak = 1e-12
alter cbreak c=1e-18
alter ccopy c=1e-18

* levels for the block runs
save v(out) v(vref) v(inm) v(xtop.z) v(xtop.icfoa) v(xtop.idac) v(xtop.icomp)
op
foreach node out vref inm xtop.z xtop.icfoa xtop.idac xtop.icomp
  let value = v($node)
  echo "level $node = $&value"
end

* noise of every device, as the noise bench
save all
alter vin acmag=1
noise v(out, vref) vin lin 1 1e6 1e6 1
print all > noise_parts.txt
.endc
.end
