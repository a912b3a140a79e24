rimcalamp ac_gain8: the ac bench at a gain of 8, four more Rg units in parallel

.include $ROOT/benches/ac_circuit.inc

* Rg of gain 8 is Rf/7: four more of the feedback network's units from X to
* vref, and as much X wire again as the network has
xrg4 inm vref 0 sky130_fd_pr__res_high_po w=5.73 l=46.8
xrg5 inm vref 0 sky130_fd_pr__res_high_po w=5.73 l=46.8
xrg6 inm vref 0 sky130_fd_pr__res_high_po w=5.73 l=46.8
xrg7 inm vref 0 sky130_fd_pr__res_high_po w=5.73 l=46.8
cwx_gain8 inm 0 11f

.include $ROOT/benches/ac_analyses.inc
.end
