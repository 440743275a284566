* op.sp  DDCC quiescent supply current
* =============================================================================

* The bias current is a parameter, so that a run can set it with --at ibias=...
.param ibias = 1u

vsup   vdd 0 {vdd}
ibias  vdd ibias {ibias}
vy1    y1 0 0.6
vy2    y2 0 0.6
vy3    y3 0 0.6
vz     z 0 0.6
cx     x 0 2p
xdut   y1 y2 y3 x z ibias vdd 0 ddcc

.control
op
let idd_ua = -1e6 * i(vsup)
print idd_ua
.endc
.end
