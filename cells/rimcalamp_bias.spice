* rimcalamp bias reference
.subckt rimcalamp_bias icfoa idac icomp calh calh_b vdda vss

* core mirror
* long L for low output conductance against the 2.5 V Vds split
* 14/7 for 1.2 mV sigma: mirror error dominates the current spread
xmp1 vn vp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=14 l=7 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmp2 vp vp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=14 l=7 ad=4.06 as=4.06 pd=28.58 ps=28.58

* beta multiplier pair, K = 4
* unit 6/4 at 10 uA: 1.7 mV sigma against 0.15 V on the resistor
xmn1 vn vn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2 vp vn vr vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* 14.1 kOhm: gm of the unit is 1/R
xr vr vss vss sky130_fd_pr__res_high_po w=1.41 l=60.5

* cascode bias: unit over cascode replica, outputs see the diode's Vds
xmp3 vcn vp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=14 l=7 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmn3 vcn vcn vca vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn4 vca vca vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* filtered copy for the core's and the DAC's mirrors
* A diode of its own, at xmn1's density and xmp1's drain voltage, so that
* the filter capacitor does not load the beta multiplier's loop at start-up.
xmp4 vd vp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=28 l=7 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmn5 vd vd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* gate filter, 2 MOhm and 5.4 pF, corner near 15 kHz
* The resistor carries no DC current, so the mirrors copy exactly.
xrf1 vd rf1 vss sky130_fd_pr__res_high_po w=0.35 l=204.6
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=204.6
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=204.6
xrf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=204.6
xrf5 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=204.6
xrf6 rf5 rf6 vss sky130_fd_pr__res_high_po w=0.35 l=204.6
xrf7 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l=204.6
xrf8 rf7 rf8 vss sky130_fd_pr__res_high_po w=0.35 l=204.6
xrf9 rf8 rf9 vss sky130_fd_pr__res_high_po w=0.35 l=204.6
xrf10 rf9 vnf vss sky130_fd_pr__res_high_po w=0.35 l=204.6
xcf1 vnf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2 vnf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf3 vnf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* bypass while calibrating
* The filter's 11 us would hold the outputs low through start-up. Both
* halves are off in use, where .noise reads them. The PMOS half hardly
* conducts at vd, and is sized so that its gate charge cancels the NMOS
* half's when calibration ends. The NMOS half alone left vnf 0.29 mV low.
xmbn vd calh vnf vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbp vd calh_b vnf vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.3 l=0.5 ad=0.377 as=0.377 pd=3.18 ps=3.18

* outputs, cascoded: their drains sit 2 V above the diode
* mirrors in unit fingers, cascodes short as they only hold Vds
xmo1 c1 vnf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmc1 icfoa vcn c1 vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmo2 c2 vnf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmc2 idac vcn c2 vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* the comparator's mirror stays on vn, as the comparator is off in use
xmo3 c3 vn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc3 icomp vcn c3 vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* start-up
* pull-up of about 1 uA, eight in series
xmu1 vdda vss u1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu2 u1 vss u2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu3 u2 vss u3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu4 u3 vss u4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu5 u4 vss u5 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu6 u5 vss u6 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu7 u6 vss u7 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu8 u7 vss sn vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 130 fF couples a fast supply ramp onto the start-up gate
xck vdda sn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* sinks ten times the pull-up once the core runs
xmd sn vn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* start-up device, its gate falls below its source in steady state
xms vp sn vn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire, 100 um
cwn vn vss 15f
* wire, 100 um
cwp vp vss 15f
* wire, 100 um
cwc vcn vss 15f
* wire, 100 um
cwf vnf vss 15f
.ends rimcalamp_bias
