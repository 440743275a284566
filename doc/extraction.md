<!-- =========================================================================
     extraction.md  sign-off extraction against klayout-pex
     ========================================================================= -->
# Extraction cross-check

The sign-off extraction of the DDCC, the 16-row column and the read-out is compared net by net with a second extractor, klayout-pex 0.11.1, on the same GDS files. The comparison takes each net's wiring capacitance, to ground and to other nets, because the DDCC is extracted with parasitics "rc" and a net there is split into pieces (x, x__label3xt2 and so on). A lookup of a net by its name alone reads 0 fF for x, and most of its 207 fF couples to other nets (design review, finding L3). The figures below were made by `make extraction` on the layouts of commit 2197197, which this work leaves unchanged.

## 1 Method

The netlists and the comparison are given in the following table.

| Item | Sign-off | klayout-pex |
|---|---|---|
| Command | `signoff run signoff/ddcc.toml --only pex` and `signoff run signoff/column.toml --only pex` | `kpex extract --pdk ihp-sg13g2 --2.5D --blackbox true --report-caps true --threads 1 --gds build/gds/CELL.gds --cell CELL` |
| Extractor | Magic with the kit's extraction rules, nominal style | the 2.5D engine with klayout-pex's own catalog of the kit's stack |
| Parasitics | "rc" for ddcc, "c" for cim_column and cim_readout | capacitance only |
| MIM capacitors | devices | devices (`--blackbox true`), so that both netlists hold wiring alone |
| Net names | the schematic's, matched by LVS | ports from the text labels, inner nets numbered |

klayout-pex runs in its own virtual environment (build/kpex/venv), created by `make extraction` from requirements-kpex.txt with the machine's /usr/bin/python3 (Python 3.13.5), since the project's Python 3.11 is too old for it. `make characterise` runs `make extraction` first. klayout-pex warns that the KLayout executable on the path (0.30.8) is older than the 0.30.13 it recommends, and the run goes on.

klayout-pex finds the nets with its own copy of the kit's KLayout LVS deck, which adds the layers that its engine needs. The kit's deck itself cannot serve it: given the database of a run of the kit's `run_lvs.py` on ddcc, klayout-pex stops with "No extracted layers found". That run of the kit's deck also reports "Netlists don't match" against cells/ddcc.spice, because its layout netlist keeps the dummy fingers (for example a PMOS with all four terminals on vdd), which the schematic leaves out and the sign-off LVS drops as shorted devices.

`python3 -m betony.checks.extraction compare` reads both netlists. For every port, and for the inner nets ng and nd of the DDCC, it sums each capacitor with one terminal on the net, over the net and every NET__* piece, and leaves out a capacitor between two pieces of one net. Capacitance to vss or to the substrate node (VSUBS) counts as to ground, so vss itself has none. klayout-pex leaves inner nets unnamed, so ng and nd are found by the devices that they connect, each by model, terminal, W and L. That match is unique and gives $13 for ng and $9 for nd. A difference of the klayout-pex total from the sign-off total of more than 30 % is flagged. The figures of each cell are kept in tests/fixtures/extraction/, and a test renders every table below from them again. tests/test_extraction.py also holds the comparison's own cases (a net in pieces, a net in one netlist only, the 30 % bound on either side, the worst net in both orders, and missing or garbled netlists, which fail).

## 2 Results

The figures of the DDCC are given in the following table, in fF.

| Net | Sign-off, to ground | to other nets | total | klayout-pex, to ground | to other nets | total | Difference |
|---|---|---|---|---|---|---|---|
| y1 | 23.52 | 17.02 | 40.54 | 10.89 | 15.29 | 26.18 | -35.4 % (over 30 %) |
| y2 | 26.34 | 83.06 | 109.39 | 15.23 | 63.15 | 78.39 | -28.3 % |
| y3 | 36.13 | 63.94 | 100.07 | 18.52 | 49.81 | 68.33 | -31.7 % (over 30 %) |
| x | 60.92 | 146.19 | 207.11 | 43.35 | 122.11 | 165.46 | -20.1 % |
| z | 8.72 | 97.58 | 106.30 | 8.67 | 71.27 | 79.94 | -24.8 % |
| ibias | 179.63 | 70.35 | 249.98 | 135.09 | 54.77 | 189.85 | -24.1 % |
| vdd | 33.57 | 98.06 | 131.64 | 30.83 | 65.44 | 96.26 | -26.9 % |
| vss | 0.00 | 433.69 | 433.69 | 0.00 | 298.86 | 298.86 | -31.1 % (over 30 %) |
| ng | 1.34 | 60.62 | 61.97 | 0.97 | 41.80 | 42.77 | -31.0 % (over 30 %) |
| nd | 3.23 | 101.80 | 105.03 | 2.36 | 71.87 | 74.23 | -29.3 % |

Every net reads lower in klayout-pex, by 20 % to 35 %. Four nets are flagged, and Section 3 gives their causes.

The figures of cim_column are given in the following table, in fF.

| Net | Sign-off, to ground | to other nets | total | klayout-pex, to ground | to other nets | total | Difference |
|---|---|---|---|---|---|---|---|
| wl[0] | 0.29 | 0.31 | 0.60 | 0.27 | 0.32 | 0.58 | -2.8 % |
| wl[1] | 0.18 | 0.45 | 0.62 | 0.17 | 0.46 | 0.63 | +1.1 % |
| wl[2] | 0.18 | 0.45 | 0.62 | 0.17 | 0.46 | 0.63 | +1.1 % |
| wl[3] | 0.25 | 0.34 | 0.59 | 0.22 | 0.36 | 0.58 | -1.7 % |
| wl[4] | 0.25 | 0.34 | 0.59 | 0.22 | 0.36 | 0.58 | -1.7 % |
| wl[5] | 0.18 | 0.45 | 0.62 | 0.17 | 0.46 | 0.63 | +1.1 % |
| wl[6] | 0.18 | 0.45 | 0.62 | 0.17 | 0.46 | 0.63 | +1.1 % |
| wl[7] | 0.25 | 0.34 | 0.59 | 0.22 | 0.36 | 0.58 | -1.7 % |
| wl[8] | 0.25 | 0.34 | 0.59 | 0.22 | 0.36 | 0.58 | -1.7 % |
| wl[9] | 0.18 | 0.45 | 0.62 | 0.17 | 0.46 | 0.63 | +1.1 % |
| wl[10] | 0.18 | 0.45 | 0.62 | 0.17 | 0.46 | 0.63 | +1.1 % |
| wl[11] | 0.25 | 0.34 | 0.59 | 0.22 | 0.36 | 0.58 | -1.7 % |
| wl[12] | 0.25 | 0.34 | 0.59 | 0.22 | 0.36 | 0.58 | -1.7 % |
| wl[13] | 0.18 | 0.45 | 0.62 | 0.17 | 0.46 | 0.63 | +1.1 % |
| wl[14] | 0.18 | 0.45 | 0.62 | 0.17 | 0.46 | 0.63 | +1.1 % |
| wl[15] | 0.29 | 0.31 | 0.60 | 0.27 | 0.32 | 0.58 | -2.8 % |
| bl | 6.68 | 3.21 | 9.89 | 4.56 | 2.74 | 7.30 | -26.2 % |
| blb | 7.84 | 3.21 | 11.04 | 4.95 | 2.74 | 7.69 | -30.4 % (over 30 %) |
| in[0] | 1.20 | 0.89 | 2.09 | 1.01 | 0.96 | 1.97 | -5.7 % |
| in[1] | 1.07 | 0.97 | 2.04 | 0.92 | 1.04 | 1.96 | -4.0 % |
| in[2] | 1.07 | 0.97 | 2.04 | 0.92 | 1.04 | 1.96 | -4.0 % |
| in[3] | 1.14 | 0.93 | 2.07 | 0.97 | 1.00 | 1.97 | -4.8 % |
| in[4] | 1.14 | 0.93 | 2.07 | 0.97 | 1.00 | 1.97 | -4.8 % |
| in[5] | 1.07 | 0.97 | 2.04 | 0.92 | 1.04 | 1.96 | -4.0 % |
| in[6] | 1.07 | 0.97 | 2.04 | 0.92 | 1.04 | 1.96 | -4.0 % |
| in[7] | 1.14 | 0.93 | 2.07 | 0.97 | 1.00 | 1.97 | -4.8 % |
| in[8] | 1.14 | 0.93 | 2.07 | 0.97 | 1.00 | 1.97 | -4.8 % |
| in[9] | 1.07 | 0.97 | 2.04 | 0.92 | 1.04 | 1.96 | -4.0 % |
| in[10] | 1.07 | 0.97 | 2.04 | 0.92 | 1.04 | 1.96 | -4.0 % |
| in[11] | 1.14 | 0.93 | 2.07 | 0.97 | 1.00 | 1.97 | -4.8 % |
| in[12] | 1.14 | 0.93 | 2.07 | 0.97 | 1.00 | 1.97 | -4.8 % |
| in[13] | 1.07 | 0.97 | 2.04 | 0.92 | 1.04 | 1.96 | -4.0 % |
| in[14] | 1.07 | 0.97 | 2.04 | 0.92 | 1.04 | 1.96 | -4.0 % |
| in[15] | 1.20 | 0.89 | 2.09 | 1.01 | 0.96 | 1.97 | -5.7 % |
| cl | 2.31 | 1.80 | 4.11 | 2.23 | 1.46 | 3.69 | -10.3 % |
| vdd | 1.06 | 13.72 | 14.77 | 1.53 | 12.55 | 14.09 | -4.6 % |
| vss | 0.00 | 45.34 | 45.34 | 0.00 | 37.41 | 37.41 | -17.5 % |

The word and input lines agree within 6 %. blb is flagged at -30.4 % and bl reads -26.2 %, and Section 4 checks bl by hand.

The figures of cim_readout are given in the following table, in fF. The column's nets inside the read-out are not ports and are not compared again.

| Net | Sign-off, to ground | to other nets | total | klayout-pex, to ground | to other nets | total | Difference |
|---|---|---|---|---|---|---|---|
| vdd | 78.92 | 121.14 | 200.06 | 71.76 | 87.12 | 158.88 | -20.6 % |
| vss | 0.00 | 645.37 | 645.37 | 0.00 | 492.19 | 492.19 | -23.7 % |
| vref | 109.84 | 49.57 | 159.41 | 63.72 | 49.38 | 113.10 | -29.1 % |
| vrst | 4.15 | 20.82 | 24.96 | 4.46 | 15.06 | 19.52 | -21.8 % |
| rst | 9.97 | 23.00 | 32.96 | 9.60 | 16.14 | 25.74 | -21.9 % |
| iu | 29.81 | 17.00 | 46.81 | 27.45 | 13.29 | 40.74 | -13.0 % |
| ibias | 188.69 | 74.31 | 263.00 | 145.50 | 58.62 | 204.13 | -22.4 % |
| bit[0] | 0.43 | 0.57 | 1.01 | 0.38 | 0.49 | 0.88 | -12.8 % |
| bit[1] | 0.30 | 0.77 | 1.06 | 0.27 | 0.66 | 0.92 | -13.3 % |
| bit[2] | 0.30 | 0.77 | 1.06 | 0.27 | 0.66 | 0.92 | -13.3 % |
| bit[3] | 0.40 | 0.60 | 1.01 | 0.36 | 0.52 | 0.88 | -12.6 % |
| bit[4] | 0.40 | 0.60 | 1.01 | 0.36 | 0.52 | 0.88 | -12.6 % |
| bit[5] | 0.30 | 0.77 | 1.06 | 0.27 | 0.66 | 0.92 | -13.3 % |
| bit[6] | 0.30 | 0.77 | 1.06 | 0.27 | 0.66 | 0.92 | -13.3 % |
| bit[7] | 0.40 | 0.60 | 1.01 | 0.36 | 0.52 | 0.88 | -12.7 % |
| bit[8] | 0.40 | 0.60 | 1.01 | 0.36 | 0.52 | 0.88 | -12.6 % |
| bit[9] | 0.30 | 0.77 | 1.07 | 0.27 | 0.66 | 0.93 | -13.2 % |
| bit[10] | 0.30 | 0.77 | 1.07 | 0.27 | 0.66 | 0.93 | -13.1 % |
| bit[11] | 0.41 | 0.60 | 1.02 | 0.37 | 0.52 | 0.89 | -12.5 % |
| bit[12] | 0.42 | 0.61 | 1.03 | 0.38 | 0.52 | 0.90 | -12.3 % |
| bit[13] | 0.31 | 0.77 | 1.08 | 0.29 | 0.66 | 0.94 | -13.1 % |
| bit[14] | 0.31 | 0.77 | 1.08 | 0.29 | 0.66 | 0.94 | -13.0 % |
| bit[15] | 0.46 | 0.58 | 1.04 | 0.41 | 0.50 | 0.92 | -11.8 % |
| wl[0] | 0.29 | 0.31 | 0.60 | 0.27 | 0.32 | 0.58 | -2.8 % |
| wl[1] | 0.18 | 0.45 | 0.62 | 0.17 | 0.46 | 0.63 | +1.3 % |
| wl[2] | 0.18 | 0.45 | 0.62 | 0.17 | 0.46 | 0.63 | +1.3 % |
| wl[3] | 0.25 | 0.34 | 0.59 | 0.22 | 0.36 | 0.58 | -1.5 % |
| wl[4] | 0.25 | 0.34 | 0.59 | 0.22 | 0.36 | 0.58 | -1.5 % |
| wl[5] | 0.18 | 0.45 | 0.62 | 0.17 | 0.46 | 0.63 | +1.3 % |
| wl[6] | 0.18 | 0.45 | 0.62 | 0.17 | 0.46 | 0.63 | +1.3 % |
| wl[7] | 0.25 | 0.35 | 0.59 | 0.22 | 0.36 | 0.58 | -1.7 % |
| wl[8] | 0.25 | 0.35 | 0.59 | 0.22 | 0.36 | 0.58 | -1.7 % |
| wl[9] | 0.18 | 0.45 | 0.63 | 0.17 | 0.47 | 0.63 | +1.1 % |
| wl[10] | 0.18 | 0.45 | 0.63 | 0.17 | 0.47 | 0.63 | +1.0 % |
| wl[11] | 0.26 | 0.34 | 0.60 | 0.23 | 0.36 | 0.59 | -1.5 % |
| wl[12] | 0.26 | 0.34 | 0.60 | 0.23 | 0.36 | 0.59 | -1.5 % |
| wl[13] | 0.19 | 0.45 | 0.63 | 0.18 | 0.46 | 0.64 | +1.1 % |
| wl[14] | 0.19 | 0.45 | 0.63 | 0.18 | 0.46 | 0.64 | +1.1 % |
| wl[15] | 0.31 | 0.31 | 0.62 | 0.28 | 0.32 | 0.61 | -2.3 % |
| bl | 6.75 | 3.23 | 9.98 | 4.64 | 2.76 | 7.40 | -25.8 % |
| blb | 7.91 | 3.23 | 11.14 | 5.03 | 2.76 | 7.79 | -30.1 % (over 30 %) |
| z | 31.36 | 127.60 | 158.95 | 32.18 | 93.18 | 125.36 | -21.1 % |

Only blb is flagged, at -30.1 %, as in the column.

## 3 Causes of the differences

Both extractors take the same area and perimeter coefficients for each layer (Metal2 to substrate, for example, 18.18 aF/um2 and about 34.8 aF/um in both). They differ in the sidewall coupling between two parallel edges, which both fit as a coefficient over the spacing plus an offset. The fits at the spacings drawn in these cells are given in the following table, from the nominal style of the kit's Magic rules and from klayout-pex's catalog.

| Layer | Spacing | Sign-off rules | klayout-pex catalog | Difference |
|---|---|---|---|---|
| Metal2 | 0.21 um | 40.981 / (s - 0.033) = 231.5 aF/um | 39.268 / (s + 0.086) = 132.7 aF/um | -42.7 % |
| Metal2 | 0.25 um | 188.9 aF/um | 116.9 aF/um | -38.1 % |
| Metal2 | 0.62 um | 69.8 aF/um | 55.6 aF/um | -20.3 % |
| Metal3 | 0.30 um | 37.679 / (s - 0.045) = 147.8 aF/um | 46.426 / (s + 0.137) = 106.2 aF/um | -28.1 % |
| Metal4 | 0.30 um | 49.526 / (s + 0.004) = 162.9 aF/um | 52.213 / (s + 0.18) = 108.8 aF/um | -33.2 % |

The DDCC's port rails run on Metal4 at 0.3 um from each other, and many of its Metal2 lines at the 0.21 um minimum, so every coupling along them reads a third to two fifths lower in klayout-pex. The parallel lengths below are read from klayout-pex's capacitance report of the same run (`python3 -m betony.checks.extraction sidewalls build/kpex/ddcc/ddcc__ddcc/ddcc_k25d_pex_report.rdb.gz NET NET`), and the couplings from both netlists (`compare ... --detail NET`). The four flagged nets of the DDCC are the following.

- y1 (-35.4 %). 12.6 fF of its 14.4 fF difference lies in its capacitance to vss (23.52 fF against 10.89 fF). Its Metal4 rail runs 40.4 um beside the vss rail at 0.3 um, which gives 6.59 fF by the sign-off rules and 4.39 fF in klayout-pex. The other 10.4 fF lies in the capacitance of y1's gate poly and Metal1 to the substrate and to vss. Magic's netlist gives that part as one figure with the rest of the capacitance to vss, so its split by layer could not be read from it. klayout-pex puts 4.1 fF of y1 in its gate poly to the substrate and 0.08 fF in the fringe of its Metal4 rail, which it shields almost wholly by the rails beside it.
- y3 (-31.7 %). Its coupling to y2 (48.57 fF against 32.41 fF) runs on Metal4 at 0.3 um over 262 um and on Metal3 at 0.3 um over 36.5 um, and its coupling to vss (36.13 fF against 18.52 fF) on Metal4 at 0.3 um over 86.4 um and on Metal3 at 0.21 um to 0.275 um over 19.3 um.
- vss (-31.1 %). It gathers the couplings of every other net to ground, chiefly ibias (179.63 fF against 135.09 fF), whose Metal2 line runs 100.1 um beside vss at 0.21 um and whose Metal4 rail 87.8 um at 0.3 um, and x, y1, y2, y3 and the cascode bias vc.
- ng (-31.0 %). Its couplings to nd (19.14 fF against 12.90 fF) run on Metal4 at 0.3 um over 55.5 um and on Metal2 at 0.21 um over 33.6 um. Its coupling to vdd (16.16 fF against 8.82 fF) lies, by klayout-pex's report, in fringe and overlap terms between ng's gate poly and Metal1 and vdd's n-well, poly and Metal1, and only 0.9 fF of it in sidewall items, so this part of the difference comes from the fringe models of the two extractors and not from the sidewall fit.

In cim_column and cim_readout, blb runs on Metal2 for the whole column height of 29.9 um, 0.21 um from the vss track and 0.62 um from the vdd track. By the fits above, those two gaps give 9.01 fF by the sign-off rules and 5.63 fF in klayout-pex, which is the whole of the difference (11.05 fF against 7.69 fF in the column). bl has 0.25 um to vss and reads 26.2 % lower for the same reason.

The sign-off figures are therefore the larger ones, which is the safe side for the settling rows of the column (vin_error reads 0.90 mV of its 1 mV after extraction) and for the DDCC's bandwidth and peaking.

## 4 Hand check of a bitline

bl of cim_column is a Metal2 track of 0.30 um width running the column's height of 29.9 um, with the vss track 0.25 um to its left and the vdd track 0.62 um to its right. Its area is 8.97 um2 and its perimeter 60.4 um. With the nominal Metal2 rules of the kit's Magic extraction (18.180 aF/um2, 34.798 aF/um, and a sidewall of 40.981 aF over the spacing less 0.033 um), the hand figure is as follows.

| Part | Calculation | Capacitance |
|---|---|---|
| sidewall to vss | 29.9 um x 40.981 / (0.25 - 0.033) aF/um | 5.65 fF |
| sidewall to vdd | 29.9 um x 40.981 / (0.62 - 0.033) aF/um | 2.09 fF |
| area to substrate | 8.97 um2 x 18.180 aF/um2 | 0.16 fF |
| fringe to substrate | 60.4 um x 34.798 aF/um | 2.10 fF |
| Total | | 10.0 fF |

The sign-off netlist reads 9.89 fF and klayout-pex 7.30 fF, 0.99 and 0.73 of the hand figure. The hand figure takes the fringe without the shielding of the neighbouring tracks and leaves out the 16 crossings of q's Metal1 (about 0.05 fF each in the sign-off netlist), two errors of opposite sense. test_bitline_against_hand_calculation in tests/test_extraction.py computes the same figure from the generator's track positions and the kit's rules file, and requires both extracted figures to lie between 0.67 and 1.5 times it, which a factor of 2 in either extractor would break.

## 5 What was not compared

Wire resistance was not compared. The DDCC's sign-off netlist carries it, and klayout-pex ran for capacitance alone. Only the nominal stack was extracted, since the sign-off extraction is also nominal and the res and cap corners enter the benches through the kit's models. Inner nets other than ng and nd, and the device capacitances (junctions, gates and the MIM capacitors) were not compared. klayout-pex ran with 0.30.8 as its KLayout executable, below the version it recommends.
