* rimcalamp analog top
.subckt rimcalamp_analog inp inm out vref cal strobe sign m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 decision vdda vccd vss

xbias icfoa idac icomp vdda vss rimcalamp_bias
xswitch inp y vref calh calh_b vdda vss rimcalamp_calswitch
xcore y inm out z icfoa vdda vss rimcalamp_cfoa
.include rimcalamp_cfoa_loads.inc
xfeedback out inm vref vss rimcalamp_feedback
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
.ends rimcalamp_analog
