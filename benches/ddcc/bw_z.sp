* bw_z.sp  DDCC bandwidth of the current transfer IZ/IX
* =============================================================================
* A study bench of the Table 1 width sweeps, which no row of the
* specification reads. IX is an AC current into X beside the 2 pF load, and IZ
* is sensed by the current-controlled source hz on vz.

* The bias current is a parameter, so that a run can set it with --at ibias=...
.param ibias = 1u

vsup   vdd 0 {vdd}
ibias  vdd ibias {ibias}
vy1    y1 0 0.6
vy2    y2 0 0.6
vy3    y3 0 0.6
vz     z 0 0.6
hz     nz 0 vz 1
ix     0 x dc 0 ac 1
cx     x 0 2p
xdut   y1 y2 y3 x z ibias vdd 0 ddcc

.control
ac dec 40 1k 100meg
let gain = db(v(nz))
let gain_lf = gain[0]
meas ac f3db when gain=gain_lf-3 fall=1
let bw_z_mhz = f3db / 1e6
print bw_z_mhz
.endc
.end
