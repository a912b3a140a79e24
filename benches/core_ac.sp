rimcalamp core_ac: closed-loop bandwidth of the core alone at gain 4

* supplies and reference
vdda vdda 0 {vdd}
vrefsrc vrefs 0 {vdd/2}
rref vrefs vref 1

* input, 1 kOhm source
vin ins 0 {vdd/2} ac 1
rin ins y 1k

* bias, 20 uA out of ibias; the shunt stands for the bias block's cascoded sink
iibias ibias 0 dc 20u
ribias ibias 0 10meg

xcore y x out z ibias vdda 0 rimcalamp_cfoa

* feedback network, kit resistors as in rimcalamp_feedback
xrf out x 0 sky130_fd_pr__res_high_po w=5.73 l=46.8
xrg1 x vref 0 sky130_fd_pr__res_high_po w=5.73 l=46.8
xrg2 x vref 0 sky130_fd_pr__res_high_po w=5.73 l=46.8
xrg3 x vref 0 sky130_fd_pr__res_high_po w=5.73 l=46.8
* its wire
cwout out 0 8f
cwx x 0 11f

* load
cload out 0 2p
rload out vref 10k

* Offset servo in place of the trim DAC: at DC it drives the current into Z
* that holds out at vref. Out and vref reach it through 1e9 s lowpasses, so
* it is open over the whole AC sweep. servo_ua is its current into Z.
rservo out outdc 1g
cservo outdc 0 1
rservoref vref refdc 1g
cservoref refdc 0 1
gservo z 0 outdc refdc 100m

.control
op
let out_dc_mv = 1000*(v(out) - v(vref))
let servo_ua = -1e5*(v(outdc) - v(refdc))
echo "out_dc_mv = $&out_dc_mv"
echo "servo_ua = $&servo_ua"
ac dec 100 1e5 3e9
let gain = mag(v(out))
meas ac gain_low find gain at=1e5
let edge = gain_low/sqrt(2)
meas ac bw_hz when gain=$&edge fall=1
let bw_mhz = bw_hz/1e6
echo "bw_mhz = $&bw_mhz"
.endc
.end
