* track.sp  DDCC tracking error of VX against VY1 - VY2 + VY3
* =============================================================================
* Each Y input is swept 0.5 V to 0.7 V in 5 mV steps with the other two at
* 0.6 V. Points 10 to 30 of each sweep span 0.55 V to 0.65 V.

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
let worst = 0
let worst_wide = 0
foreach input vy1 vy2 vy3
  dc $input 0.5 0.7 0.005
  let error = abs(v(x) - (v(y1) - v(y2) + v(y3)))
  let narrow = vecmax(error[10,30])
  let wide = vecmax(error)
  if narrow > worst
    let worst = narrow
  end
  if wide > worst_wide
    let worst_wide = wide
  end
end
let err_mv = 1e3 * worst
let err_wide_mv = 1e3 * worst_wide
print err_mv
print err_wide_mv
.endc
.end
