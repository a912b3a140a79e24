rimcalamp model: comparator fed from the bias block

.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
* levels of the trimmed top
.include "$MODEL_LEVELS"

vdda vdda 0 {vdd}
vrefsrc vref 0 {vdd/2}

* bias in calibration, its other outputs held at their loads' levels in the trimmed top
xbias icfoa idac icomp vdda 0 vdda 0 rimcalamp_bias
vicfoa icfoa 0 {icfoa_level}
vidac idac 0 {idac_level}

* enabled, strobe low, its out side moved against vref
xcomparator comparator_in vref icomp vdda 0 0 vdda decision vdda 0 rimcalamp_comparator
vcompare comparator_in vref dc 0 ac 1
cdecision decision 0 30f

* KLU gives wrong .noise results.
.options sparse

.control
set noaskquit
* The latch's own offset counts divided by the preamplifier's gain, so the
* preamplifier stands for the comparator.
op
let value = v(xcomparator.o2p) - v(xcomparator.o2m)
echo "preamplifier_zero = $&value"
alter vcompare dc=0.001
op
let value = v(xcomparator.o2p) - v(xcomparator.o2m)
echo "preamplifier_1mv = $&value"
alter vcompare dc=0
noise v(xcomparator.o2p, xcomparator.o2m) vcompare dec 10 1e3 1e10
print onoise_total
.endc
.end
