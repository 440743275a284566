* dc.sp  DDCC current transfer, X resistance and Z offset
* =============================================================================
* X is driven by an ideal current source, positive into the pin, and Z is
* held at 0.6 V, so IZ = -i(vz).

* The bias current is a parameter, so that a run can set it with --at ibias=...
.param ibias = 1u

vsup   vdd 0 {vdd}
ibias  vdd ibias {ibias}
vy1    y1 0 0.6
vy2    y2 0 0.6
vy3    y3 0 0.6
vz     z 0 0.6
ix     0 x dc 0
cx     x 0 2p
xdut   y1 y2 y3 x z ibias vdd 0 ddcc

.control
* sweep points -2 -1.5 -1 -0.5 0 0.5 1 1.5 2 uA
dc ix -2u 2u 0.5u
let iz = -i(vz)
let ix = 0.5e-6 * vector(9) - 2e-6
let iz_zero = iz[4]
foreach point 0 2 3 5 6 8
  let alpha = (iz[$point] - iz_zero) / ix[$point]
  print alpha
end
let rx_kohm = (v(x)[5] - v(x)[3]) / (ix[5] - ix[3]) / 1e3
print rx_kohm
let iz_offset_na = 1e9 * abs(iz_zero)
print iz_offset_na
.endc
.end
