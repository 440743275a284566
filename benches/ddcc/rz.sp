* rz.sp  DDCC output resistance at Z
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
* sweep points 0.4 to 0.8 V in 10 mV, point 20 at 0.6 V
dc vz 0.4 0.8 0.01
let iz = -i(vz)
let rz_mohm = (v(z)[21] - v(z)[19]) / (iz[21] - iz[19]) / 1e6
print rz_mohm
.endc
.end
