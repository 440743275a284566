* model.sp  Verilog-A model against the DDCC netlist
* =============================================================================
* The netlist (suffix _t) and the model (suffix _m) share the Y sources. The
* model's X current and Z voltage follow the netlist's through an F and an E
* source, so one sweep drives both. Every analysis writes its vectors with
* wrdata. betony.views.model_bench runs the deck with the card of the run's
* corner, sets the load on X (cx, 2 pF) and the bias current (ibias, 1 uA)
* unless the run gives them with --at, and prints the errors.

* ---- shared inputs
vy1     y1 0 dc 0.6 ac 1
vy2     y2 0 0.6
vy3     y3 0 0.6

* ---- transistor netlist
vsup_t  vdd_t 0 {vdd}
ibias_t vdd_t ibias_t {ibias}
ix      0 xs_t dc 0 ac 0
vix_t   xs_t x_t 0
cx_t    x_t 0 {cx}
vz      z_t 0 0.6
hz_t    nz_t 0 vz 1
xdut    y1 y2 y3 x_t z_t ibias_t vdd_t 0 ddcc

* ---- model
vsup_m  vdd_m 0 {vdd}
ibias_m vdd_m ibias_m {ibias}
fx_m    0 x_m vix_t 1
cx_m    x_m 0 {cx}
ez_m    zs_m 0 z_t 0 1
vz_m    zs_m z_m 0
hz_m    nz_m 0 vz_m -1
nmodel  y1 y2 y3 x_m z_m ibias_m vdd_m 0 ddcc_model

.control
* operating point
op
let idd_t = -i(vsup_t)
let idd_m = -i(vsup_m)
let vx_t = v(x_t)
let vx_m = v(x_m)
let vbias_t = v(ibias_t)
let vbias_m = v(ibias_m)
wrdata op.dat idd_t idd_m vx_t vx_m vbias_t vbias_m

* bias pin
dc ibias_t 0.9u 1.1u 0.1u
let vbias_t = v(ibias_t)
wrdata bias.dat vbias_t

* current transfer and X resistance, IZ into the pin
dc ix -2u 2u 0.5u
let iz_t = -i(vz)
let iz_m = i(vz_m)
let vx_t = v(x_t)
let vx_m = v(x_m)
wrdata ix.dat iz_t iz_m vx_t vx_m

* Z resistance
dc vz 0.59 0.61 0.01
let iz_t = -i(vz)
let iz_m = i(vz_m)
wrdata vz.dat iz_t iz_m

* voltage transfer from each Y input
dc vy1 0.59 0.61 0.01
let vx_t = v(x_t)
let vx_m = v(x_m)
wrdata y1.dat vx_t vx_m

dc vy2 0.59 0.61 0.01
let vx_t = v(x_t)
let vx_m = v(x_m)
wrdata y2.dat vx_t vx_m

dc vy3 0.59 0.61 0.01
let vx_t = v(x_t)
let vx_m = v(x_m)
wrdata y3.dat vx_t vx_m

* VX/VY1 with 2 pF on X
ac dec 40 1k 100meg
let hx_t = v(x_t)
let hx_m = v(x_m)
wrdata ac_x.dat hx_t hx_m

* VX/VY2 and VX/VY3
alter vy1 acmag = 0
alter vy2 acmag = 1
ac dec 40 1k 100meg
let hx_t = v(x_t)
let hx_m = v(x_m)
wrdata ac_y2.dat hx_t hx_m

alter vy2 acmag = 0
alter vy3 acmag = 1
ac dec 40 1k 100meg
let hx_t = v(x_t)
let hx_m = v(x_m)
wrdata ac_y3.dat hx_t hx_m

* IZ/IX and VX/IX
alter vy3 acmag = 0
alter ix acmag = 1
ac dec 40 1k 100meg
let hz_t = -i(vz)
let hz_m = i(vz_m)
let zx_t = v(x_t)
let zx_m = v(x_m)
wrdata ac_z.dat hz_t hz_m zx_t zx_m

* noise at 1 MHz, voltage at Y1 and current at X
noise v(x_t) vy1 lin 1 1meg 1meg
wrdata noise_y1_t.dat inoise_spectrum
noise v(x_m) vy1 lin 1 1meg 1meg
wrdata noise_y1_m.dat inoise_spectrum
noise v(nz_t) ix lin 1 1meg 1meg
wrdata noise_x_t.dat inoise_spectrum
noise v(nz_m) ix lin 1 1meg 1meg
wrdata noise_x_m.dat inoise_spectrum
.endc
.end
