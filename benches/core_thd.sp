rimcalamp core_thd: THD and drain headroom of the core alone at gain 4

* supplies and reference
vdda vdda 0 {vdd}
vrefsrc vrefs 0 {vdd/2}
rref vrefs vref 1

* input, 1 kOhm source: a held level and a 1 MHz sine in series
* 0.13 V peak at the input gives at least 1 Vpp at out. input_offset stands
* for an untrimmed offset, whose trim current the X pair then carries.
.param peak=0.13 input_offset=0
vin ins 0 dc {vdd/2 + input_offset}
vsine ins sine 0 sin(0 {peak} 1meg 0 0 0)
rin sine y 1k

* bias, 20 uA out of ibias; the shunt stands for the bias block's cascoded sink
iibias ibias 0 dc 20u
ribias ibias 0 10meg

xcore y x out z ibias vdda 0 rimcalamp_cfoa

* feedback network, kit resistors as in rimcalamp_feedback
xrf out x 0 sky130_fd_pr__res_high_po w=5.73 l=46.8
xrg1 x vref 0 sky130_fd_pr__res_high_po w=5.73 l=46.8
xrg2 x vref 0 sky130_fd_pr__res_high_po w=5.73 l=46.8
xrg3 x vref 0 sky130_fd_pr__res_high_po w=5.73 l=46.8
cwout out 0 8f
cwx x 0 11f

* load
cload out 0 2p
rload out vref 10k

* Offset servo in place of the trim DAC. The first operating point finds the
* current into Z that holds out at vref, then the servo is opened and that
* current is held by itrim for the peaks and the sine.
.param servo_gain=100m trim_amps=0
rservo out outdc 1g
cservo outdc 0 1
rservoref vref refdc 1g
cservoref refdc 0 1
gservo z 0 outdc refdc {servo_gain}
itrim 0 z dc {trim_amps}

.control
set noaskquit
op
let trim = -1e-1*(v(outdc) - v(refdc))
let trim_ua = 1e6*trim
echo "trim_ua = $&trim_ua"
alterparam servo_gain = 0
alterparam trim_amps = $&trim
reset
op
let out_dc_mv = 1000*(v(out) - v(vref))
echo "out_dc_mv = $&out_dc_mv"

* drain headroom, Vds less Vdsat, at both input peaks
set nmos = ( xmn2 xmn3 xmn3c xmn4 xmn5 )
set pmos = ( xmp2 xmp3 xmp3c xmp4 xmp5 )
let rest_level = v(ins)
let high_level = rest_level + 0.13
let low_level = rest_level - 0.13
set rest = "$&rest_level"
set levels = ( "$&high_level" "$&low_level" )
set states = ( high low )
foreach k 1 2
  set state = $states[$k]
  alter vin dc = $levels[$k]
  op
  let out_mv = 1000*(v(out) - v(vref))
  echo out_{$state}_mv = $&out_mv
  foreach device $nmos
    let margin = @m.xcore.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xcore.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    echo margin_{$device}_{$state} = $&margin
  end
  foreach device $pmos
    let margin = abs(@m.xcore.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xcore.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    echo margin_{$device}_{$state} = $&margin
  end
end
alter vin dc = $rest

* the sine, last two cycles to the post script
save v(out)
tran 1n 5u 0 2n
linearize v(out)
wrdata sine.txt v(out)
.endc
.end
