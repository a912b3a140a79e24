* rimcalamp analog top

.subckt rimcalamp_analog inp inm out vref cal strobe sign m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 decision vdda vccd vss
xinner inp inm out out vref cal strobe sign m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 decision vdda vccd vss rimcalamp_analog_inner
.ends rimcalamp_analog

* The output diamond's output (out) and the top of the feedback network
* (feedback_top) are separate ports, so that the ac bench can put its loop
* probe between them. The product ties them in rimcalamp_analog above.
.subckt rimcalamp_analog_inner inp inm out feedback_top vref cal strobe sign m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 decision vdda vccd vss

xbias icfoa idac icomp calh calh_b vdda vss rimcalamp_bias
xswitch inp y vref calh calh_b vdda vss rimcalamp_calswitch
xcore y inm out z icfoa vdda vss rimcalamp_cfoa
xfeedback feedback_top inm vref vss rimcalamp_feedback
xdac z idac calh calh_b signh signh_b mh0 mh0_b mh1 mh1_b mh2 mh2_b mh3 mh3_b mh4 mh4_b mh5 mh5_b mh6 mh6_b mh7 mh7_b mh8 mh8_b mh9 mh9_b vdda vss rimcalamp_trimdac
xcomparator out vref icomp calh calh_b strobeh strobeh_b decisionh vdda vss rimcalamp_comparator

* level shifters
xup_cal cal calh calh_b vccd vdda vss rimcalamp_levelup
xup_strobe strobe strobeh strobeh_b vccd vdda vss rimcalamp_levelup
xup_sign sign signh signh_b vccd vdda vss rimcalamp_levelup
xup_m0 m0 mh0 mh0_b vccd vdda vss rimcalamp_levelup
xup_m1 m1 mh1 mh1_b vccd vdda vss rimcalamp_levelup
xup_m2 m2 mh2 mh2_b vccd vdda vss rimcalamp_levelup
xup_m3 m3 mh3 mh3_b vccd vdda vss rimcalamp_levelup
xup_m4 m4 mh4 mh4_b vccd vdda vss rimcalamp_levelup
xup_m5 m5 mh5 mh5_b vccd vdda vss rimcalamp_levelup
xup_m6 m6 mh6 mh6_b vccd vdda vss rimcalamp_levelup
xup_m7 m7 mh7 mh7_b vccd vdda vss rimcalamp_levelup
xup_m8 m8 mh8 mh8_b vccd vdda vss rimcalamp_levelup
xup_m9 m9 mh9 mh9_b vccd vdda vss rimcalamp_levelup
xdown decisionh decision vdda vccd vss rimcalamp_leveldown

* wire, between blocks
cwz z vss 15f
cwout out vss 20f
cwvref vref vss 30f
cwidac idac vss 20f
cwicfoa icfoa vss 20f
cwicomp icomp vss 20f
cwy y vss 8f $ switch to the input diamond, 50 um

* wire, 5 V control nets at 0.15 fF/um
* cal reaches the switch, the comparator and every bit of the DAC
cwcalh calh vss 60f $ 400 um
cwcalh_b calh_b vss 60f $ 400 um
cwstrobeh strobeh vss 15f $ 100 um, to the comparator
cwstrobeh_b strobeh_b vss 15f $ 100 um
cwdecisionh decisionh vss 8f $ 50 um, comparator to its shifter
* sign and bits, across the DAC
cwsignh signh vss 22f $ 150 um
cwsignh_b signh_b vss 22f $ 150 um
cwmh0 mh0 vss 22f $ 150 um
cwmh0_b mh0_b vss 22f $ 150 um
cwmh1 mh1 vss 22f $ 150 um
cwmh1_b mh1_b vss 22f $ 150 um
cwmh2 mh2 vss 22f $ 150 um
cwmh2_b mh2_b vss 22f $ 150 um
cwmh3 mh3 vss 22f $ 150 um
cwmh3_b mh3_b vss 22f $ 150 um
cwmh4 mh4 vss 22f $ 150 um
cwmh4_b mh4_b vss 22f $ 150 um
cwmh5 mh5 vss 22f $ 150 um
cwmh5_b mh5_b vss 22f $ 150 um
cwmh6 mh6 vss 22f $ 150 um
cwmh6_b mh6_b vss 22f $ 150 um
cwmh7 mh7 vss 22f $ 150 um
cwmh7_b mh7_b vss 22f $ 150 um
cwmh8 mh8 vss 22f $ 150 um
cwmh8_b mh8_b vss 22f $ 150 um
cwmh9 mh9 vss 22f $ 150 um
cwmh9_b mh9_b vss 22f $ 150 um
.ends rimcalamp_analog_inner
