rimcalamp model: feedback network and series switch

.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

vdda vdda 0 {vdd}
vrefsrc vref 0 {vdd/2}

* Rf alone and Rg alone, 10 mV across each
xrf rf_out rf_x vref 0 rimcalamp_feedback
vrf rf_out rf_x dc 0.01
vrfx rf_x vref dc 0
xrg rg_out rg_x vref 0 rimcalamp_feedback
vrg rg_x vref dc 0.01
vrgout rg_out rg_x dc 0

* series switch in use, 1 mV from inp to Y at vref
xswitch switch_in switch_y vref 0 vdda vdda 0 rimcalamp_calswitch
vswitch switch_in switch_y dc 0.001
vswitchy switch_y vref dc 0

.control
set noaskquit
op
let value = 0.01/abs(i(vrf))
echo "rf = $&value"
let value = 0.01/abs(i(vrg))
echo "rg = $&value"
let value = 0.001/abs(i(vswitch))
echo "switch = $&value"
.endc
.end
