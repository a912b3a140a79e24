rimcalamp headroom: Vds less Vdsat of the core and the DAC's output devices at rest and at both output peaks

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
* 0.13 V at the input puts out at about 0.52 V from vref, the peak of a 1 Vpp sine.
set core_nmos = ( xmnbh xmnb xmndh xmnd xmnpo xmncs xmncr xmpts xmntr xmn1d2 xmn1d1 xmn1 xmn1c xmn1s xmn1sc xmp1k xmp1kc xmn2 xmn3 xmn3c xmn4 xmn5 xmn6 xmn6s xmn7 )
set core_pmos = ( xmpb xmpr xmpr2 xmppo xmpcr xmpcs xmptr xmnts xmn1t xmn1tc xmp1s xmp1sc xmp1 xmp1c xmp1d1 xmp1d2 xmp2 xmp3 xmp3c xmp4 xmp5 xmp6s xmp6 xmp7 )
* One cell of each DAC bit. Cells of bits that are off print a margin too,
* so each prints its current beside it.
set dac_nmos = ( xcsn9_0 xcsn8_0 xcsn7_0 xcsn6_0 xcsn5_0 xcsn4_0 xcsn3_0 xcsn2_0 xcsn1_0 xcsn0_0 xcsnh_0 xsnz9_0 xsnz8_0 xsnz7_0 xsnz6_0 xsnz5_0 xsnz4_0 xsnz3_0 xsnz2_0 xsnz1_0 xsnz0_0 xsnh )
set dac_pmos = ( xcsp9_0 xcsp8_0 xcsp7_0 xcsp6_0 xcsp5_0 xcsp4_0 xcsp3_0 xcsp2_0 xcsp1_0 xcsp0_0 xcsph_0 xspz9_0 xspz8_0 xspz7_0 xspz6_0 xspz5_0 xspz4_0 xspz3_0 xspz2_0 xspz1_0 xspz0_0 xsph )
let rest_level = v(vref)
let high_level = rest_level + 0.13
let low_level = rest_level - 0.13
set levels = ( "$&rest_level" "$&high_level" "$&low_level" )
set states = ( rest high low )
foreach k 1 2 3
  set state = $states[$k]
  alter vin dc = $levels[$k]
  op
  let out_mv = 1000*(v(out) - v(vref))
  echo out_{$state}_mv = $&out_mv
  let z_level = v(xtop.xinner.z)
  echo z_{$state}_v = $&z_level
  foreach device $core_nmos
    let margin = @m.xtop.xinner.xcore.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xtop.xinner.xcore.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    echo margin_{$device}_{$state} = $&margin
  end
  foreach device $core_pmos
    let margin = abs(@m.xtop.xinner.xcore.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xtop.xinner.xcore.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    echo margin_{$device}_{$state} = $&margin
  end
  foreach device $dac_nmos
    let margin = @m.xtop.xinner.xdac.xinner.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xtop.xinner.xdac.xinner.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let current = 1e6*abs(@m.xtop.xinner.xdac.xinner.{$device}.msky130_fd_pr__nfet_g5v0d10v5[id])
    echo margin_dac_{$device}_{$state} = $&margin
    echo current_ua_dac_{$device}_{$state} = $&current
  end
  foreach device $dac_pmos
    let margin = abs(@m.xtop.xinner.xdac.xinner.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xtop.xinner.xdac.xinner.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let current = 1e6*abs(@m.xtop.xinner.xdac.xinner.{$device}.msky130_fd_pr__pfet_g5v0d10v5[id])
    echo margin_dac_{$device}_{$state} = $&margin
    echo current_ua_dac_{$device}_{$state} = $&current
  end
end
.endc
.end
