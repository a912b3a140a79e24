rimcalamp model: the trimmed top, its closed loop, levels and noise

.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
* the kit's buffers that drive the trim code
.include "$KIT_CELLS"

* supplies and reference
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vrefsrc vrefs 0 {vdd/2}
rref vrefs vref 1

* input, 1 kOhm source, noiseless as in the noise bench
vin ins 0 {vdd/2} ac 0
rin ins inp 1k noisy=0

xtop inp inm out vref cal strobe sign m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 decision vdda vccd 0 rimcalamp_analog

* load
cload out 0 2p
rload out vref 10k

.include $ROOT/cells/rimcalamp_analog.spice
.include $ROOT/benches/trim_search.inc

* KLU gives wrong .noise results.
.options sparse

.control
save v(out) v(vref)

* closed loop from the input, as the ac bench
alter vin acmag=1
ac dec 40 1e5 2e9
wrdata closed_loop.txt v(out) v(vref)
alter vin acmag=0

* levels for the block runs
save v(out) v(vref) v(inm) v(xtop.xinner.z) v(xtop.xinner.icfoa) v(xtop.xinner.idac) v(xtop.xinner.icomp)
op
foreach node out vref inm xtop.xinner.z xtop.xinner.icfoa xtop.xinner.idac xtop.xinner.icomp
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
