* DC trim search for the small-signal benches
* It plays the controller's search with operating points, reading out
* against vref where the comparator would, and leaves the circuit in normal
* mode with the code found.

.include $ROOT/benches/trim_sources.inc

.control
set noaskquit

* Control variables, not vectors, carry the state: each op starts a new
* plot and leaves the last plot's vectors behind. The code's sources are
* altered in place, since alterparam would need a reset that parses the
* whole circuit again at every step.

* sign, with the code at zero and Y shorted to vref
op
let logic_level = v(vccd)
set logic_level = "$&logic_level"
let out_zero_code_mv = 1000*(v(out) - v(vref))
set out_zero_code_mv = "$&out_zero_code_mv"
set trim_sign = 0
if out_zero_code_mv > 0
  set trim_sign = 1
end
let level = $trim_sign*$logic_level
alter vsign dc = $&level

* magnitude, MSB first: a bit stays while out is still on the sign's side
set trim_code = 0
foreach weight 512 256 128 64 32 16 8 4 2 1
  let trial = $trim_code + $weight
  set trial = "$&trial"
  foreach k 9 8 7 6 5 4 3 2 1 0
    let level = (floor($trial / 2^$k) - 2*floor($trial / 2^($k + 1)))*$logic_level
    alter vb$k dc = $&level
  end
  op
  let residual = (v(out) - v(vref))*(2*$trim_sign - 1)
  if residual > 0
    set trim_code = $trial
  end
end
foreach k 9 8 7 6 5 4 3 2 1 0
  let level = (floor($trim_code / 2^$k) - 2*floor($trim_code / 2^($k + 1)))*$logic_level
  alter vb$k dc = $&level
end

* normal mode
alter vcal dc = 0
op
let out_dc_mv = 1000*(v(out) - v(vref))
echo "trim_sign = $trim_sign"
echo "trim_code = $trim_code"
echo "out_zero_code_mv = $out_zero_code_mv"
echo "out_dc_mv = $&out_dc_mv"
.endc
