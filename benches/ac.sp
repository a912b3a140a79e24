rimcalamp ac: closed-loop bandwidth and loop stability after a DC trim search

.include $ROOT/benches/ac_circuit.inc
.include $ROOT/benches/ac_analyses.inc
.end
