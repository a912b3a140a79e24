rimcalamp noise: input-referred noise density at 1 MHz after a DC trim search

* supplies and reference
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vrefsrc vrefs 0 {vdd/2}
rref vrefs vref 1

* input, 1 kOhm source, noiseless because the row is the amplifier's own noise
vin ins 0 {vdd/2} ac 1
rin ins inp 1k noisy=0

xtop inp inm out vref cal strobe sign m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 decision vdda vccd 0 rimcalamp_analog

* load
cload out 0 2p
rload out vref 10k

.include $ROOT/cells/rimcalamp_analog.spice
.include $ROOT/benches/trim_search.inc

* KLU gives wrong .noise results, so this deck keeps the sparse solver.
.options sparse

.control
noise v(out, vref) vin lin 1 1e6 1e6 1

print all > noise_parts.txt

* density over frequency, for the datasheet
noise v(out, vref) vin dec 10 1e3 1e8 1
* the sweep leaves its integrated noise as the current plot
setplot previous
wrdata noise_density.txt inoise_spectrum
.endc
.end
