* rimcalamp current-feedback core
.subckt rimcalamp_cfoa y x out z ibias vdda vss

* bias reference, 20 uA in
xmpb ibias ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* The thick PMOS leaks drain current (GIDL) at the ss corners once its gate
* sits well above its drain, 14% more at ss_cold with 1.9 V from gate to
* drain. Each NMOS diode of a gate line therefore has a second diode on top,
* and no PMOS of the input side has its drain far under its gate.
xmpr nr ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmnbh nr nr nb vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmnb nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xmpr2 ndr ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmndh ndr ndr nd vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xmnd nd nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* Output sources on their own line. On the input side's line their Cgd from
* c, which swings with out, took 3% off the followers' gain at 10 MHz.
xmnpo po nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmppo po po vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Z mirror cascode references, 10 uA
xmpcr pc pc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmncs pc nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmpcs nc ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmncr nc nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78

* chain cascode references, 10 uA at 11 and 20 uA/sq for about 0.1 V over
* the sources' Vdsat at ff_hot
xmptr pt pt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.9 l=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmpts pt nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmnts nt ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmntr nt nt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* line decoupling, 1.2 pF each
xcpb vdda ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xcpo vdda po vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xcpc vdda pc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xcpt vdda pt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xcnb vss nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xcnd vss nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xcnc vss nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xcnt vss nt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* Input diamond as two chains of one device type each. Y goes down an NMOS
* follower and up two NMOS diodes to the NMOS of the X pair, and up a PMOS
* follower and down two PMOS diodes to the PMOS of the X pair. Every device
* pairs with one of equal length and current density on the other side of
* its chain, so the offset holds no PMOS less NMOS threshold.
* NMOS chain, 50 uA each way
xmn1t bs ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xmn1tc b2 pt bs vdda sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
* diodes, matched to xmn2 and xmn1
xmn1d2 b2 b2 b1 b1 sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=1 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16
xmn1d1 b1 b1 b b sky130_fd_pr__nfet_g5v0d10v5 w=45 l=2 nf=4 ad=6.525 as=9.7875 pd=46.16 ps=69.24
* follower, 2 um long for its flicker noise
xmn1 nk y b b sky130_fd_pr__nfet_g5v0d10v5 w=45 l=2 nf=4 ad=6.525 as=9.7875 pd=46.16 ps=69.24
* The follower's drain is held one Vgs under a, so that its Vds follows Y.
xmn1c vdda a nk nk sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
* sources, cascoded: uncascoded they took 3% off the chain's gain at 10 MHz
xmn1s bk nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
xmn1sc b nt bk vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16

* PMOS chain, 50 uA each way
* sources, cascoded
xmp1s as ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=200 l=4 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
xmp1sc a pt as vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
* follower, its drain held one Vsg over b
xmp1 pk y a a sky130_fd_pr__pfet_g5v0d10v5 w=120 l=2 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74
xmp1c vss b pk pk sky130_fd_pr__pfet_g5v0d10v5 w=90 l=1 nf=4 ad=13.05 as=19.575 pd=91.16 ps=136.74
* diodes, matched to xmp1 and xmp2
xmp1d1 a1 a1 a a sky130_fd_pr__pfet_g5v0d10v5 w=120 l=2 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74
xmp1d2 a2 a2 a1 a1 sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xmp1k ak nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xmp1kc a2 nt ak vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16

* Diode bypass, 0.5 pF. The diodes' 6 kOhm at the X pair's gates cost
* 5 degrees of phase margin, and more capacitance sags the gain near 10 MHz.
xbpa a a2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xbpb b2 b sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* X pair, 500 uA
xmn2 pg b2 x x sky130_fd_pr__nfet_g5v0d10v5 w=75 l=1 nf=20 ad=10.875 as=11.9625 pd=80.8 ps=88.88
xmp2 ng a2 x x sky130_fd_pr__pfet_g5v0d10v5 w=300 l=1 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38

* Z mirrors, cascoded on both sides so that input and output Vds match
xmp3 ps3 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=300 l=1 nf=16 ad=43.5 as=48.9375 pd=304.64 ps=342.72
xmp3c pg pc ps3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=300 l=1 nf=16 ad=43.5 as=48.9375 pd=304.64 ps=342.72
xmp4 ps4 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=300 l=1 nf=16 ad=43.5 as=48.9375 pd=304.64 ps=342.72
xmp5 z pc ps4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=300 l=1 nf=16 ad=43.5 as=48.9375 pd=304.64 ps=342.72
xmn3 ns3 ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=8 ad=14.5 as=18.125 pd=102.32 ps=127.9
xmn3c ng nc ns3 vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=8 ad=14.5 as=18.125 pd=102.32 ps=127.9
xmn4 ns4 ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=8 ad=14.5 as=18.125 pd=102.32 ps=127.9
xmn5 z nc ns4 vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=8 ad=14.5 as=18.125 pd=102.32 ps=127.9

* Z capacitance
xcz z vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* output diamond followers, 100 uA each
xmp6s c po vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xmp6 vss z c c sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32
xmn6 vdda z d d sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmn6s d nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=2 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38

* output pair, 500 uA, wide for swing at the 0.3 mA peak
xmn7 vdda c out out sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=8 ad=14.5 as=18.125 pd=102.32 ps=127.9
xmp7 vss d out out sky130_fd_pr__pfet_g5v0d10v5 w=600 l=1 nf=32 ad=87 as=92.4375 pd=609.28 ps=647.36
.ends rimcalamp_cfoa
