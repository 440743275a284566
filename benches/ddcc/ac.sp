* ac.sp  DDCC bandwidth and peaking of VX/VY1
* =============================================================================
* Peaking is held at IX = -2, 0 and +2 uA, because the output source M9
* carries 1 uA to 5 uA over that range and its gm sets the second pole.
* The response with 2 pF at IX = 0 is written to response.dat for the
* datasheet.

.param cload = 2p
.param ixdc = 0

* The bias current is a parameter, so that a run can set it with --at ibias=...
.param ibias = 1u

vsup   vdd 0 {vdd}
ibias  vdd ibias {ibias}
vy1    y1 0 dc 0.6 ac 1
vy2    y2 0 0.6
vy3    y3 0 0.6
vz     z 0 0.6
ix     0 x dc {ixdc}
cx     x 0 {cload}
xdut   y1 y2 y3 x z ibias vdd 0 ddcc

.control
* bandwidth with 2 pF at IX = 0
ac dec 40 1k 100meg
let gain = db(v(x))
let gain_lf = gain[0]
meas ac f3db when gain=gain_lf-3 fall=1
let bw_x_mhz = f3db / 1e6
print bw_x_mhz
wrdata response.dat gain

* peaking for both loads and three X currents
foreach load 0.5p 2p
  foreach bias -2u 0 2u
    alterparam cload = $load
    alterparam ixdc = $bias
    reset
    ac dec 40 1k 100meg
    let gain = db(v(x))
    let peaking_db = vecmax(gain) - gain[0]
    print peaking_db
  end
end
.endc
.end
