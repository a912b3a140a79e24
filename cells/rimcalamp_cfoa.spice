* rimcalamp current-feedback core
.subckt rimcalamp_cfoa y x out z ibias vdda vss

* bias reference, 20 uA in, long for source impedance
xmpb ibias ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpr nb ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnb nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Separate sink line for the output side. The output sink's drain swings
* near triode at 4.5 V, and its Cgd on a shared line put HD2 and HD3 on the
* input diamond's sink.
xmpr2 nd ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnd nd nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* cascode gate references, ten times the mirrors' current density
xmpcr pc pc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmncs pc nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xmpcs nc ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmncr nc nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18

* input diamond followers, 100 uA each
* L of 1 um at least: at 0.5 um gm/gds is near 30 and the follower gain falls
* to 0.93. The NMOS follower is 2 um long for its flicker noise.
xmp1s a ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 nf=5 ad=17.4 as=17.4 pd=121.7 ps=121.7
xmp1 vss y a a sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7
xmn1 vdda y b b sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xmn1s b nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7

* X pair, 5 and 3.75 times the followers' W/L
* The unequal ratios centre the untrimmed offset between sf_cold and fs_hot,
* where the trim current loads the X pair most.
xmn2 pm a x x sky130_fd_pr__nfet_g5v0d10v5 w=75 l=1 nf=3 ad=14.5 as=14.5 pd=101.2 ps=101.2
xmp2 nm b x x sky130_fd_pr__pfet_g5v0d10v5 w=300 l=1 nf=15 ad=46.4 as=46.4 pd=324.6 ps=324.6

* Z mirrors, wide for headroom at 4.5 V: their overdrive and their cascodes'
* add up against the Z swing
xmp3 pm pm vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=300 l=1 nf=15 ad=46.4 as=46.4 pd=324.6 ps=324.6
xmp4 pmc pm vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=300 l=1 nf=15 ad=46.4 as=46.4 pd=324.6 ps=324.6
xmp5 z pc pmc vdda sky130_fd_pr__pfet_g5v0d10v5 w=300 l=1 nf=15 ad=46.4 as=46.4 pd=324.6 ps=324.6
* NMOS mirror at 1 um: at 2 um its pole leaves 51 degrees at ff_hot
xmn3 nm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
xmn4 nmc nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7
xmn5 z nc nmc vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7

* Z capacitance
xcz z vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* output diamond followers, 100 uA each
* The sink's drain sits one Vsg of the output PMOS under out, so at the
* negative peak at sf_cold both are wide for low saturation voltages.
xmp6s c ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 nf=5 ad=17.4 as=17.4 pd=121.7 ps=121.7
xmp6 vss z c c sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 nf=6 ad=17.4 as=23.2 pd=121.7 ps=162.3
xmn6 vdda z d d sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn6s d nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=2 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9

* output pair, 500 uA, wide for swing at the 0.3 mA peak
xmn7 vdda c out out sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.7 ps=121.7
xmp7 vss d out out sky130_fd_pr__pfet_g5v0d10v5 w=600 l=1 nf=30 ad=87 as=92.8 pd=608.7 ps=649.3
.ends rimcalamp_cfoa
