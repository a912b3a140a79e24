* Calibration controller in Icarus, with kit buffers around it
.subckt rimcalamp_logic_side clk_in rst_n_in recalibrate_in decision cal strobe sign m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 done full_scale vccd vss

* input buffers
xclock clk_in vss vss vccd vccd clk_buffered sky130_fd_sc_hd__buf_2
xreset rst_n_in vss vss vccd vccd rst_n_buffered sky130_fd_sc_hd__buf_2
xrecalibrate recalibrate_in vss vss vccd vccd recalibrate_buffered sky130_fd_sc_hd__buf_2
xdecision decision vss vss vccd vccd decision_buffered sky130_fd_sc_hd__buf_2

cdecision decision vss 40f $ wire from the comparator, 200 um

aenter [%vd(clk_buffered vss) %vd(rst_n_buffered vss) %vd(recalibrate_buffered vss) %vd(decision_buffered vss)]
+ [clk_digital rst_n_digital recalibrate_digital decision_digital] enter
.model enter adc_bridge in_low={vccd/2} in_high={vccd/2} rise_delay=10p fall_delay=10p

* Icarus misses a reset that is low from time zero, and the outputs would stay
* at zero until the first clock, so a 1 ns pulse on rst_n gives it a falling edge.
vpower_on power_on vss pwl(0 {vccd} 1n {vccd} 1.1n 0)
apower_on [%vd(power_on vss)] [power_on_digital] enter
aresetor [rst_n_digital power_on_digital] rst_n_controller either
.model either d_or rise_delay=1p fall_delay=1p input_load=1f

* The delay stands for the flip-flops' clock to output; ngspice's default is 1 ns.
* The code register stays on digital nodes, as the trim bits carry the same code.
acontroller [clk_digital rst_n_controller recalibrate_digital decision_digital]
+ [cal_digital strobe_digital sign_digital
+  m9_digital m8_digital m7_digital m6_digital m5_digital m4_digital m3_digital m2_digital m1_digital m0_digital
+  done_digital full_scale_digital
+  code10_digital code9_digital code8_digital code7_digital code6_digital code5_digital
+  code4_digital code3_digital code2_digital code1_digital code0_digital] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rimcalamp_cal.vvp"] delay=350p

aleave [cal_digital strobe_digital sign_digital
+  m9_digital m8_digital m7_digital m6_digital m5_digital m4_digital m3_digital m2_digital m1_digital m0_digital
+  done_digital full_scale_digital]
+ [%vd(cal_raw vss) %vd(strobe_raw vss) %vd(sign_raw vss)
+  %vd(m9_raw vss) %vd(m8_raw vss) %vd(m7_raw vss) %vd(m6_raw vss) %vd(m5_raw vss)
+  %vd(m4_raw vss) %vd(m3_raw vss) %vd(m2_raw vss) %vd(m1_raw vss) %vd(m0_raw vss)
+  %vd(done_raw vss) %vd(full_scale_raw vss)] leave
.model leave dac_bridge out_low=0 out_high={vccd} out_undef={vccd/2} input_load=1f t_rise=150p t_fall=150p

* output buffers
xcal cal_raw vss vss vccd vccd cal sky130_fd_sc_hd__buf_2
xstrobe strobe_raw vss vss vccd vccd strobe sky130_fd_sc_hd__buf_2
xsign sign_raw vss vss vccd vccd sign sky130_fd_sc_hd__buf_2
xm0 m0_raw vss vss vccd vccd m0 sky130_fd_sc_hd__buf_2
xm1 m1_raw vss vss vccd vccd m1 sky130_fd_sc_hd__buf_2
xm2 m2_raw vss vss vccd vccd m2 sky130_fd_sc_hd__buf_2
xm3 m3_raw vss vss vccd vccd m3 sky130_fd_sc_hd__buf_2
xm4 m4_raw vss vss vccd vccd m4 sky130_fd_sc_hd__buf_2
xm5 m5_raw vss vss vccd vccd m5 sky130_fd_sc_hd__buf_2
xm6 m6_raw vss vss vccd vccd m6 sky130_fd_sc_hd__buf_2
xm7 m7_raw vss vss vccd vccd m7 sky130_fd_sc_hd__buf_2
xm8 m8_raw vss vss vccd vccd m8 sky130_fd_sc_hd__buf_2
xm9 m9_raw vss vss vccd vccd m9 sky130_fd_sc_hd__buf_2
xdone done_raw vss vss vccd vccd done sky130_fd_sc_hd__buf_2
xfull_scale full_scale_raw vss vss vccd vccd full_scale sky130_fd_sc_hd__buf_2

* wires to the level shifters, 100 um each
ccal cal vss 20f
cstrobe strobe vss 20f
csign sign vss 20f
cm0 m0 vss 20f
cm1 m1 vss 20f
cm2 m2 vss 20f
cm3 m3 vss 20f
cm4 m4 vss 20f
cm5 m5 vss 20f
cm6 m6 vss 20f
cm7 m7 vss 20f
cm8 m8 vss 20f
cm9 m9 vss 20f
.ends
