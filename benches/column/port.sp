* port.sp  read-port unit current, off currents and replica bias
* =============================================================================
* Every cell is held in its state by a high word line and driven bitlines, so
* that the operating point needs no initial condition. The replica's sixteen
* ports have their input and column line joined and carry 16 IU together.
* iu_applied_na is the unit current that the parameter iu applies, read from
* iref, since a corner's iu is set after the deck's own.

.param iu = 100n
.option reltol=1e-5 abstol=1e-15 chgtol=1e-18

vsup   vdd 0 {vdd}
vwl    wl 0 {vdd}
vone   one 0 {vdd}
vzero  zero 0 0
iref   vdd vin {16 * iu}

* replica
xrep0  wl one zero vin vin vdd 0 bitcell
xrep1  wl one zero vin vin vdd 0 bitcell
xrep2  wl one zero vin vin vdd 0 bitcell
xrep3  wl one zero vin vin vdd 0 bitcell
xrep4  wl one zero vin vin vdd 0 bitcell
xrep5  wl one zero vin vin vdd 0 bitcell
xrep6  wl one zero vin vin vdd 0 bitcell
xrep7  wl one zero vin vin vdd 0 bitcell
xrep8  wl one zero vin vin vdd 0 bitcell
xrep9  wl one zero vin vin vdd 0 bitcell
xrep10 wl one zero vin vin vdd 0 bitcell
xrep11 wl one zero vin vin vdd 0 bitcell
xrep12 wl one zero vin vin vdd 0 bitcell
xrep13 wl one zero vin vin vdd 0 bitcell
xrep14 wl one zero vin vin vdd 0 bitcell
xrep15 wl one zero vin vin vdd 0 bitcell

* ports on a column line at the reference
vunit  clu 0 0.6
xunit  wl one zero vin clu vdd 0 bitcell
voffin cli 0 0.6
xoffin wl one zero zero cli vdd 0 bitcell
voffq  clq 0 0.6
xoffq  wl zero one vin clq vdd 0 bitcell

.control
op
let iu_na = -1e9 * i(vunit)
let off_in_pct = -100e9 * i(voffin) / iu_na
let off_q_pct = -100e9 * i(voffq) / iu_na
let vin_mv = 1e3 * v(vin)
let iu_applied_na = 1e9 * @iref[dc] / 16
print iu_na
print iu_applied_na
print off_in_pct
print off_q_pct
print vin_mv
.endc
.end
