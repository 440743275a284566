* cx.sp  DDCC capacitance inside X, seen by Z
* =============================================================================
* With a resistor from X to 0.6 V and Y1 driven, the X source supplies the
* resistor's current and that of every capacitance on X, and Z copies all of
* it. IZ/IX = 1 + j w Cx R holds when nothing else enters, so the imaginary
* part at 200 kHz gives Cx. IX is the resistor's current alone.

.param ibias = 1u
.param rx    = 159k

vsup   vdd 0 {vdd}
ibias  vdd ibias {ibias}
vy1    y1 0 dc 0.6 ac 1
vy2    y2 0 0.6
vy3    y3 0 0.6
vz     z 0 0.6
rx     x xr {rx}
vxr    xr 0 0.6
xdut   y1 y2 y3 x z ibias vdd 0 ddcc

.control
* three points, the middle one at 200 kHz
ac lin 3 190k 210k
let ratio = i(vz) / i(vxr)
let iz_ix_mag = mag(ratio)[1]
let iz_ix_deg = cph(ratio)[1] * 180 / pi
let cx_pf = imag(ratio)[1] / (2 * pi * 200e3 * 159e3) * 1e12
print iz_ix_mag iz_ix_deg cx_pf
.endc
.end
