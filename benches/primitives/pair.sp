* pair.sp  drain-current match of the two halves of every pair case
* =============================================================================
* Both gates of a pair share one bias and both drains one voltage, so any
* difference comes from the drawing and its extraction.

.param vgs_n = 0.5
.param vsg_p = 0.5
.param vdrain = 0.6

vsup  vdd 0 {vdd}

* ---- NMOS pair ----------------------------------------------------------------
vgn   gn  0 {vgs_n}
vdan  dan 0 {vdrain}
vdbn  dbn 0 {vdrain}
xn    dan dbn gn gn 0 0 pair_n1

* ---- PMOS pair ----------------------------------------------------------------
vgp   gp  0 {vdd - vsg_p}
vdap  dap 0 {vdrain}
vdbp  dbp 0 {vdrain}
xp    dap dbp gp gp vdd vdd pair_p1

.control
op
let ia = abs(i(vdan))
let ib = abs(i(vdbn))
let mismatch_pct = 100 * abs(ia - ib) / ((ia + ib) / 2)
let pair_n1_id_ua = 1e6 * (ia + ib) / 2
print pair_n1_id_ua
print mismatch_pct
let ia = abs(i(vdap))
let ib = abs(i(vdbp))
let mismatch_pct = 100 * abs(ia - ib) / ((ia + ib) / 2)
let pair_p1_id_ua = 1e6 * (ia + ib) / 2
print pair_p1_id_ua
print mismatch_pct
.endc
.end
