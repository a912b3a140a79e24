* rimcalamp current-feedback core
.subckt rimcalamp_cfoa y x out z ibias vdda vss

* bias reference, 20 uA in, long for source impedance
xmpb ibias ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmpr nb ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmnb nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
* Separate sink line for the output side. The output sink's drain swings
* near triode at 4.5 V, and its Cgd on a shared line put HD2 and HD3 on the
* input diamond's sink.
xmpr2 nd ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmnd nd nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6

* cascode gate references, eight times the mirrors' current density
xmpcr pc pc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmncs pc nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmpcs nc ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmncr nc nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input diamond followers, 100 uA each
* L of 1 um at least: at 0.5 um gm/gds is near 30 and the follower gain falls
* to 0.93. The NMOS follower is 2 um long for its flicker noise.
xmp1s a ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 nf=5 ad=29 as=29 pd=103 ps=103
xmp1 vss y a a sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=4 ad=23.2 as=23.2 pd=82.3 ps=82.3
xmn1 vdda y b b sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmn1s b nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 nf=4 ad=23.2 as=23.2 pd=82.3 ps=82.3

* X pair, five times the followers
xmn2 pm a x x sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 nf=2 ad=14.5 as=14.5 pd=51.2 ps=51.2
xmp2 nm b x x sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=20 ad=116 as=116 pd=412 ps=412

* Z mirrors, about 0.4 V overdrive for low noise current
xmp3 pm pm vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=5 ad=29 as=29 pd=103 ps=103
xmp4 pmc pm vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=5 ad=29 as=29 pd=103 ps=103
xmp5 z pc pmc vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=5 ad=29 as=29 pd=103 ps=103
* NMOS mirror at 1 um: at 2 um its pole leaves 51 degrees at ff_hot
xmn3 nm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 nf=2 ad=14.5 as=14.5 pd=51.2 ps=51.2
xmn4 nmc nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 nf=2 ad=14.5 as=14.5 pd=51.2 ps=51.2
xmn5 z nc nmc vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 nf=2 ad=14.5 as=14.5 pd=51.2 ps=51.2

* Z capacitance
xcz z vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* output diamond followers, 100 uA each
xmp6s c ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 nf=5 ad=29 as=29 pd=103 ps=103
xmp6 vss z c c sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=4 ad=23.2 as=23.2 pd=82.3 ps=82.3
xmn6 vdda z d d sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmn6s d nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 nf=4 ad=23.2 as=23.2 pd=82.3 ps=82.3

* output pair, 500 uA, wide for swing at the 0.3 mA peak
xmn7 vdda c out out sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=5 ad=29 as=29 pd=103 ps=103
xmp7 vss d out out sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=20 ad=116 as=116 pd=412 ps=412
.ends rimcalamp_cfoa
