* rimcalamp feedback network
.subckt rimcalamp_feedback out x vref vss

* Rf and Rg from one unit of 2.67 kOhm
* 5.73 um wide for a quarter of the mismatch of a 1.41 um unit
xrf out x vss sky130_fd_pr__res_high_po w=5.73 l=46.8

* Rg, three units in parallel
* Gain 8 will add four more units in parallel, so Rf and the bandwidth stay.
xrg1 x vref vss sky130_fd_pr__res_high_po w=5.73 l=46.8
xrg2 x vref vss sky130_fd_pr__res_high_po w=5.73 l=46.8
xrg3 x vref vss sky130_fd_pr__res_high_po w=5.73 l=46.8

* wire, out to x and x to vref across the unit array, 80 um each
cwout out vss 8f
cwx x vss 11f
.ends rimcalamp_feedback
