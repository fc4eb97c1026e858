* operating point check of the matched load

.control
set op_ok = 0
optran 1 1 1 0 10u 0
op
let level = v(in)
echo "op_in_v = $&level"
let op_pass = abs(level) lt 1e-3
set op_ok = "$&op_pass"
echo "op_ok = $op_ok"
.endc
