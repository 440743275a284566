* noise.sp  DDCC voltage noise at Y1 and current noise at X
* =============================================================================
* Z is sensed by the current-controlled source hz on vz, so the sensing adds
* no noise of its own.

* The bias current is a parameter, so that a run can set it with --at ibias=...
.param ibias = 1u

vsup   vdd 0 {vdd}
ibias  vdd ibias {ibias}
vy1    y1 0 dc 0.6 ac 1
vy2    y2 0 0.6
vy3    y3 0 0.6
vz     z 0 0.6
hz     nz 0 vz 1
ix     0 x dc 0 ac 1
cx     x 0 2p
xdut   y1 y2 y3 x z ibias vdd 0 ddcc

.control
noise v(x) vy1 lin 1 1meg 1meg
let vn_y1_nv = 1e9 * inoise_spectrum
print vn_y1_nv
noise v(nz) ix lin 1 1meg 1meg
let in_x_pa = 1e12 * inoise_spectrum
print in_x_pa
.endc
.end
