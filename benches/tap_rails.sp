* opal_tap: DC current between the rails it ties
x1 vdd 0 opal_tap
vdd vdd 0 {vdd}
.control
op
let rail_current_pA = abs(i(vdd)) * 1e12
print rail_current_pA
.endc
.end
