<!-- =========================================================================
     primitives.md  transistor, pair, mirror, ring and MIM generators
     ========================================================================= -->
# Primitive library

The primitives are drawn by klayout.db code in `betony/primitives/` on the SG13G2 layers and rules of `betony/tech.py`. Each generator returns a cell and writes its SPICE subcircuit from the parameters alone, so LVS compares two independent descriptions. Every transistor is made of unit fingers of one w and l, so a ratio or a changed size is a change of finger count.

## 1 Drawing

A transistor row places the gate fingers on one or more Activ islands with shared source and drain strips. Every strip carries a column of contacts and a Metal1 strip, and the strips of one net are joined by a Metal2 bar over the row through Via1. The gates of one device are joined by a GatPoly strap with contacts under a Metal1 strap. Neighbouring islands are placed at the Activ space (Act.b). The derived sizes are given in the following table.

| Item | Size | Rules |
|---|---|---|
| end strip | 0.34 um | Cnt.f + Cnt.a + Cnt.c |
| inner strip | 0.38 um | 2 Cnt.f + Cnt.a |
| least finger width | 0.30 um | Cnt.a + 2 Cnt.c |
| least length | 0.13 um | Gat.a1, Gat.a2 |
| Metal1 strip | 0.21 um | V1.a + 2 V1.c |
| Metal2 bar, pitch | 0.24 um, 0.45 um | Mn.a, Mn.b, Mn.d |
| gate strap | 0.30 um | Cnt.a + 2 Cnt.d |
| island gap | 0.21 um | Act.b |

The primitives are listed in the following table.

| Primitive | Ports | Drawing |
|---|---|---|
| `mos` | d, s on Metal2, g on Metal1 | fingers with the gate strap at the top |
| `pair` | da, db, s on Metal2, ga and gb on Metal1 | A and B interdigitated A..A B..B A..A with even finger counts, a source strip at every change of device, ga strapped at the top and gb at the bottom, and dummy fingers on an island of their own at each end |
| `mirror` | g on Metal1, s and one drain d<name> for every device but the diode on Metal2 | devices that share gate and source, each with its own finger count, placed as in Section 2, with dummy fingers on an island of their own at each end |
| `ptap_ring` | vss on Metal1 | closed Activ ring under pSD with contacts and Metal1 |
| `nwell_ring` | vdd on Metal1 | closed Activ ring without pSD (N+), inside an NWell that covers the ring and its contents |
| `cmim_array` | t on TopMetal1, b on Metal5 | rows and columns of cap_cmim units in parallel, as in Section 3 |

A dummy has its gate, source and drain under one Metal1 plate, which the case joins to its ring. A PMOS row draws its own pSD (pSD.i) and NWell (NW.c). nSD is never drawn, because the mask flow derives it.

## 2 Mirror placement

A mirror takes a list of devices with their finger counts and names at most one of them as the diode. Its fingers are placed in drain-sharing pairs. Half of each device's pairs are spread evenly over the left half of the row and mirrored into the right half. A device with an odd number of pairs puts one single finger on each side next to the middle, and the single fingers of odd counts sit in the middle itself, the diode's first.

A source strip may sit between any two fingers, but a drain strip only between two fingers of one device. The row is therefore split into Activ islands wherever a drain would be shared by two devices. The islands of the left half are computed once and mirrored for the right half, so the breaks sit in mirrored places and every device of even count keeps an exact common centroid. The drain strips of the diode run up on Metal1 into the gate strap.

The mirror cases of the grid are given in the following table. The order lists the fingers from left to right, and the offset is the distance of a device's centroid from the middle of the row in the drawn cell.

| Case | Counts | Finger order | Islands | Largest centroid offset |
|---|---|---|---|---|
| mirror_n1 | a 2 (diode), b 4 | b b a a b b | 1 | 0 |
| mirror_n2 | a 1 (diode), b 2, c 2, d 3, e 3 | b c d e d a e e d c b | 5 | 0.63 um (e), 0.51 um (a) |
| mirror_n3 | MB 2 (diode), M5 5, M6 5, M11 6, M12 6 | M5 M5 M6 M6 M11 M11 M12 M12 MB M11 M12 M6 M5 M12 M11 MB M12 M12 M11 M11 M6 M6 M5 M5 | 5 | 0.84 um (M5, M6) of a 221 um row |
| mirror_p1 | a 5 (diode), b 5 | a a b b b a b b a a | 2 | 0.19 um |
| mirror_p2 | a 6, b 6, no diode | a a b b a b b a b b a a | 3 | 0 |

In these cases only the devices of odd finger count are off the middle. mirror_n3 is the bias group of the first DDCC sizing at its unit finger (2 um by 8 um), drawn as one row. The DDCC now builds that group from 1 um by 16 um units with the same counts (DDCC design note, Section 1), which the layout of step 4 draws.

A mirror can also be folded into rows (`rows` of `mirror`). The symmetric finger order is cut into rows of nearly equal length, with the cuts placed symmetrically, and each row is split into islands as above and centred on the cell's axis, with its own dummy fingers at each end. Where the segments of row k and of row rows-1-k are mirror images, the second is drawn as the mirror of the first, and every device of even count keeps its centroid on the axis in both directions. In an even number of rows the fold cuts the order through its middle, where the single fingers of odd counts stand, so the two middle rows differ in those fingers alone. The second is then drawn as the mirror of the first with those fingers renamed, which keeps every other finger in mirrored places. This holds for the DDCC bias group in 1 to 9 rows. When the finger total is odd, the two middle rows differ in length and cannot be mirrored, and a device of even count can lie off the axis, one finger pitch for B of A 3 and B 4 in 2 rows (`tests/test_mirror.py`, listed as miss:primitives:mirror_fold_even_rows). The DDCC layout folds a mirror into the fewest rows, one or an odd number, that fit its row length (DDCC design note, Section 13.1), which puts its bias group in 7 rows. The diode's Metal1 strap of each row reaches the diode drain strips at the ends of the row as well.

## 3 Cap array

Each cap_cmim unit is a MIM rectangle of w along x and l along y, at MIM.b from its neighbours. Vmim cuts of TV1.a fill each unit at TV1.b spacing and MIM.d inside its edge. The layout rules give the via over MIM the TopVia1 rules, so Vmim takes TV1.a, TV1.b and TV1.d. One Metal5 sheet reaching MIM.c past the units is the shared bottom plate, and one TopMetal1 sheet over every cut, at least TM1.a wide, joins the top plates. Port b is the Metal5 band below the units.

## 4 Cases

The parameter grid is written by `betony/primitives/grid.py` (`make grid`). It writes a TOML file of parameters and a SPICE schematic for every case into `tests/cases/primitives/`, the three benches under `benches/primitives/` and the sign-off configuration `signoff/primitives.toml`, and each file says that it is generated. A test fails when a committed file differs from what the grid writes. `make` draws every case into `build/gds/` inside its ring at 0.5 um clearance, so that each cell alone meets LU.a and LU.b. The NMOS cases and the cap arrays sit in a P-tap ring and the PMOS cases in an N-well ring. The cases are given in the following table.

| Case | Primitive | Type | w / l (um) | Fingers or units | Ring width (um) |
|---|---|---|---|---|---|
| mos_n1 | mos | nmos | 2.0 / 1.0 | 4 | 0.5 |
| mos_n2 | mos | nmos | 0.3 / 0.13 | 1 | 0.3 |
| mos_p1 | mos | pmos | 1.5 / 0.5 | 2 | 0.5 |
| mos_p2 | mos | pmos | 0.3 / 0.13 | 1 | 0.3 |
| pair_n1 | pair | nmos | 2.5 / 2.0 | 2 + 2 | 0.5 |
| pair_p1 | pair | pmos | 2.0 / 1.0 | 4 + 4 | 0.5 |
| mirror_n1 | mirror | nmos | 2.0 / 2.0 | 2 : 4 | 0.5 |
| mirror_n2 | mirror | nmos | 1.0 / 1.0 | 1 : 2 : 2 : 3 : 3 | 0.5 |
| mirror_n3 | mirror | nmos | 2.0 / 8.0 | 2 : 5 : 5 : 6 : 6 | 0.5 |
| mirror_p1 | mirror | pmos | 1.4 / 1.0 | 5 : 5 | 0.5 |
| mirror_p2 | mirror | pmos | 1.26 / 1.0 | 6 : 6, no diode | 0.5 |
| cmim_1 | cmim_array | | 26 / 26 | 2 x 2 | 0.5 |
| cmim_2 | cmim_array | | 6 / 8 | 1 x 3 | 0.5 |

The cap arrays are extracted with parasitics "c", because Magic's resistance extraction needs a MOS in the cell. Every other case is extracted with "rc".

## 5 Benches and figures

Three benches measure the extracted cases. The pair bench holds both gates of a pair at one bias (VGS or VSG of 0.5 V) and both drains at 0.6 V, and prints the drain-current difference over the mean current. The mirror bench feeds a diode 0.5 uA per finger, or holds the gate of a mirror without a diode at a VGS or VSG of 0.5 V, and holds every drain at the gate voltage through a controlled source. It prints the error of each output's current per finger against the reference device's. The cap bench drives each array and an ideal capacitor of units times w times l times cap_carea, the area coefficient of the corner's own library, from equal AC sources at 1 MHz with the top plate at 0.6 V, and prints the difference of the two currents. Comparing against the corner's coefficient keeps the ±10 % of the kit's cap corners out of a figure that judges the drawing.

The figures below are the worst value of each case at each corner, from `signoff run signoff/primitives.toml` on a fresh clone of commit b7b3d96, which ended SIGNOFF PASS. The limits are 0.2 % for pair_match, 1 % for mirror_ratio and 10 % for cmim_value.

| Case | Figure | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| pair_n1 | mismatch_pct | 0.0029 | 0.0020 | 0.0043 | 0.0026 | 0.0032 |
| pair_p1 | mismatch_pct | 0.0117 | 0.0094 | 0.0170 | 0.0138 | 0.0098 |
| mirror_n1 | ratio_error_pct | 0.0055 | 0.0041 | 0.0068 | 0.0056 | 0.0054 |
| mirror_n2 | ratio_error_pct | 0.0089 | 0.0068 | 0.0111 | 0.0088 | 0.0091 |
| mirror_n3 | ratio_error_pct | 0.0483 | 0.0342 | 0.0656 | 0.0447 | 0.0542 |
| mirror_p1 | ratio_error_pct | 0.0041 | 0.0033 | 0.0050 | 0.0043 | 0.0040 |
| mirror_p2 | ratio_error_pct | 0.0030 | 0.0024 | 0.0045 | 0.0036 | 0.0025 |
| cmim_1 | cap_error_pct | 0.76 | 0.72 | 0.82 | 0.76 | 0.76 |
| cmim_2 | cap_error_pct | 3.11 | 2.86 | 3.43 | 3.11 | 3.11 |

The cap figure was compared with a hand calculation. A cap_cmim unit of the kit is 1.5 fF/um2 of area plus 0.04 fF/um of edge at tt, so cmim_1 is 4 x (676 x 1.5 + 104 x 0.04) fF = 4.0726 pF and cmim_2 is 3 x (48 x 1.5 + 28 x 0.04) fF = 219.4 fF. The cap bench on the schematics reads both within 0.2 % (`tests/test_primitive_benches.py`), and the extracted cells of the run above read 4.0867 pF and 222.7 fF at tt. The remainder of 14 fF and 3.4 fF is wiring between the plates and from the top plate to the substrate. The edge term is the whole figure on the schematic, 0.41 % for cmim_1 and 1.56 % for cmim_2.

The bench arithmetic is tested on the schematics at tt. Balanced pairs and mirrors read under 0.02 %. A half or an output drawn 1 % wider reads between 0.75 % and 1.35 %, where the narrow-width effect of the models accounts for the difference from 1 %. A diode drawn 1 % wider moves every output of its mirror. A removed cap unit reads 24.7 % (one of four) and 32.3 % (one of three), and units drawn 10 % wider read 10.43 %, just past the limit.

## 6 Crossings

The three rows were also measured between the sign-off corners, with `make crossings` (`signoff/primitives_crossings.toml`, which adds four corners to the configuration). The bias tolerance crossing does not apply, because the primitives have no bias input. The worst value of each row at each crossing, from that command on a fresh clone of commit b7b3d96, is given in the following table. No crossing misses a row, so no crossing row is kept.

| Crossing | pair_match (%) | mirror_ratio (%) | cmim_value (%) |
|---|---|---|---|
| mos_ss at -40 C | 0.0074 | 0.0510 | 2.80 |
| mos_ff at 125 C, 1.08 V | 0.0159 | 0.0692 | 3.49 |
| mos_ss at 125 C with cap bcs | 0.0094 | 0.0342 | 3.49 |
| mos_ff at -40 C with cap wcs | 0.0170 | 0.0656 | 2.80 |

## 7 Ring check

`python3 -m betony.checks.ring FILE.gds ...` (`make check-rings` on every built case) confirms for every top cell that its guard ring is closed and encloses every gate. It prints one line per cell and exits with 1 when a cell fails and with 2 when a file is missing, empty, unreadable or has no top cell.

A ring is the merged tie diffusion with a hole: Activ and pSD outside NWell for a P-tap ring, Activ in NWell without pSD for an N-well ring. Pieces that touch only at a corner are not joined. A gate (Activ and GatPoly) under pSD is p-channel and must lie inside the hole of a closed N-well ring, and any other gate inside that of a closed P-tap ring. The channel type is read from pSD, because the N-well ring draws NWell over its whole inside. A cell without gates, such as a cap array, passes when it has a closed ring.

The planted fault `tests/faults/ring_side_removed.patch` drops the right side of every ring. It is a `[[fault]]` of `signoff/primitives.toml`, whose copy is rebuilt with `make -B layouts` and must make `make check-rings` fail and print "open". The tests in `tests/test_ring_check.py` draw a gap of one grid step, a gate one grid step past the inner edge of the ring, a gate in a ring of the wrong type, and good and bad cells in both orders, and feed the check a missing, an empty, a truncated and a garbled GDS.

## 8 Own rule measurements

Two rules of the kit are measured again by the project's own scripts on every layout that `make` draws, and each is reported as a figure, not only as a verdict. `python3 -m betony.checks.rules` (`make check-layout-rules`, run by `make test`) flattens every top cell of each GDS and prints one line for LU.b and one for each metal layer that the cell draws. It exits with 1 when a cell breaks a rule or when the committed report of the figures (Own layout rule figures) differs from the layouts just built, and with 2 when a GDS or the kit's layer table cannot be read. The layers are taken by name from the kit's layer table (`sg13g2.lyp` under PDK_ROOT), not from `betony/tech.py`, so a wrong layer number in the generators cannot hide from the measurement.

The measured rules are given in the following table.

| Rule | Figure | Limit |
|---|---|---|
| LU.b | largest distance from any part of N+ Activ outside NWell to a substrate tie (Activ under pSD outside NWell) | at most 20 um |
| M1.e | least space beside a Metal1 line wider than 0.3 um, over a parallel run above 1 um | at least 0.22 um |
| M1.f | least space beside a Metal1 line wider than 10 um, over a parallel run above 10 um | at least 0.6 um |
| Mn.e | least space beside a Metal2 to Metal5 line wider than 0.39 um, over a parallel run above 1 um | at least 0.24 um |
| Mn.f | least space beside a Metal2 to Metal5 line wider than 10 um, over a parallel run above 10 um | at least 0.6 um |
| TM2.bR | least space beside a TopMetal2 line wider than 5 um, over a parallel run above 50 um | at least 5 um |

### 8.1 Method

The LU.b distance is found by bisection, to 1 nm, on the radius of the ties' reach. The reach is the ties together with every tie edge swept by a disc, and the disc is drawn as an inscribed polygon of 256 corners, cut towards the centre onto the 1 nm grid. It falls short of the true disc by at most 3 nm at 20 um, so a figure may read up to 4 nm high and never reads low. The verdict is taken from the reach at exactly 20 um. The place printed is the part of N+ Activ that lies outside the reach one step short of the figure, the leftmost where several parts are equally far.

A metal line is wide where it survives a shrink and a regrowth by half the width threshold, so a line exactly at the threshold is not wide. The spacing is the Euclidean separation from the wide part of a line to every other metal shape that faces it, kept only where the projection of one edge on the other is longer than the run threshold. The place printed is the middle of that parallel run. Each rule is searched out to four times its limit, and a spacing beyond that prints as none. Two parts of one merged shape (a notch) are not measured against each other. The kit's deck does not measure them under these rules either, and the plain space rules (M1.b, Mn.b) cover them.

### 8.2 Tests

The rule cases in `tests/cases/rules/` describe small layouts as boxes on named layers, together with the hand-calculated figure, its place and the verdict. `tests/test_layout_rules.py` draws each case, measures it and compares. The cases are listed in the following table.

| Rule | Cases |
|---|---|
| LU.b | a tie 19.9 um and 20.1 um from the far edge, straight and corner to corner (11.94 um by 15.92 um, 12.06 um by 16.08 um); N+ Activ in the middle of rings with holes of 39.8 um and 40.2 um; a strip that starts 1 um from its tie and ends 26 um from it; two islands 22 um and 23 um from one tie with the worse on either side; a tie alone; N+ Activ inside NWell; N+ Activ without a tie; P+ Activ inside NWell, which is no substrate tie |
| M1.e, Mn.e | spacings 5 nm under and over the limit; widths 5 nm under and over the threshold; runs of 0.995 um and 1.005 um; two violations of 0.2 um and 0.21 um with the worse on either side; a notch |
| M1.f, Mn.f | spacings of 0.595 um and 0.605 um; widths of 9.995 um and 10.005 um; runs of 9.995 um and 10.005 um |
| TM2.bR | spacings of 4.995 um and 5.005 um; widths of 4.995 um and 5.005 um; runs of 49.995 um and 50.005 um |

Every case reads its hand figure within 3 nm, never below it, and its place within 2 nm. A tie of 1 nm square 1.41 mm away, past the first bracket of the bisection, reads within 0.12 um above its distance. The tests also feed the script a missing, an empty, a garbled and a truncated GDS, one without a top cell, and a missing, garbled or incomplete layer table, each of which must end with exit status 2, and two cells in one file in both orders.

### 8.3 Comparison with the kit's deck

`make rules-compare` draws the rule cases, runs the kit's KLayout deck on them through `signoff run --only drc` on a throw-away configuration under `build/`, and records the compared rules that the deck reports for each case in `tests/fixtures/rules/kit_deck.toml`, which names its run. It runs outside CI. A test compares the own verdicts with that record on every `make test`, and the report of the figures prints both.

The two agree on every wide-metal case. The deck fails the same 14 cases (the spacings under the limit, the widths and runs over the threshold, and both two-violation cases), and neither fails the notch.

For LU.b, the deck fails 3 of the 8 cases that the own script fails (the N+ Activ without a tie and both two-island cases), and passes the other 5 (the tie at 20.1 um straight and corner to corner, the ring with the 40.2 um hole, the strip and the P+ Activ in NWell). The deck grows the ties by 20 um and flags an N+ region only when no part of it touches that zone, so a region passes as soon as its nearest part lies within 20 um. The own script measures the farthest part, as the rule's text asks (any portion of N+ Activ), and is the stricter of the two. On the built layouts both pass, because every N+ Activ lies within 10.9 um of a tie.

### 8.4 Figures of the built layouts

The largest LU.b distance is 10.870 um, in the DDCC, and every primitive case lies under 2.5 um. The least wide-metal spacing is 0.300 um on Metal1, beside lines wider than 0.3 um in the DDCC and in most cases, against 0.22 um. No cell draws a line wider than 0.39 um on Metal2 to Metal4, and the wide Metal5 sheets of the cap arrays and of the DDCC have no neighbour within 0.96 um. These figures come from `make check-layout-rules`, and the report Own layout rule figures lists them for every cell.

### 8.5 Planted fault

The planted fault `tests/faults/tie_beyond_lu_b.patch` draws the ring of mos_n1 21 um further out on every side. It is a `[[fault]]` of `signoff/primitives.toml`, whose copy is rebuilt with `make -B layouts` and must make `make check-layout-rules` fail and print "mos_n1  LU.b  FAIL". The patched case reads 22.820 um, which is its clean figure of 1.820 um plus the 21 um shift (`tests/test_layout_rules.py`).
