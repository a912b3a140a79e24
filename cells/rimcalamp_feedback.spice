* rimcalamp feedback network
.subckt rimcalamp_feedback out x vref vss

* Rf, 2.7 kOhm: the trim current through Rf || Rg falls as Rf grows
xrf out x vss sky130_fd_pr__res_high_po w=1.41 l=10.6

* Rg, three units in parallel
* Units are 0.29 um shorter than Rf, for a ratio of 3.08 that offsets the
* input diamond's gain of about 0.976 and a loop gain that falls to about
* 40 dB at hot corners, where the trim DAC's output resistance loads Z.
xrg1 x vref vss sky130_fd_pr__res_high_po w=1.41 l=10.31
xrg2 x vref vss sky130_fd_pr__res_high_po w=1.41 l=10.31
xrg3 x vref vss sky130_fd_pr__res_high_po w=1.41 l=10.31

* wire, out to x and x to vref, 60 um each
cwout out vss 6f
cwx x vss 8f
.ends rimcalamp_feedback
