<!-- =========================================================================
     ci_budget.md  CI step times on two cores
     ========================================================================= -->
# CI budget

CI must end within 60 minutes on a 2-core machine, and the plan holds it to 50. Every step is timed on a fresh clone under `taskset -c 0,1`, so that an 8-core development machine shows what a 2-core CI machine will take.

## 1 Read-out layout

The figures below come from one run of `bash .ci/run` on a fresh clone of commit 2e01beb (the read-out laid out and signed off on its extracted netlist, with the planted dead read port), with the locked files beside it, an empty HOME and CI=true, under `taskset -c 0,1`. The dot benches now run on the extracted read-out, cim_readout adds its DRC, LVS and extraction, and the fault dead_read_port redraws the read-out in its copy and runs the dot bench at tt.

| Step | Command | Target | Measured |
|---|---|---|---|
| pytest | `python3 -m pytest -q tests` (803 tests, 2 expected failures) | 5 min | 29 s |
| signoff primitives | `signoff run signoff/primitives.toml`, items as printed: drc 12 s, spec 11 s, pex 8 s, faults 8 s, lvs 7 s | 5 min | 46 s |
| signoff ddcc | `signoff run signoff/ddcc.toml`, items as printed: spec 86 s, faults 20 s, drc 8 s, pex 5 s, lvs 1 s | 15 min | 120 s |
| signoff column | `signoff run signoff/column.toml`, items as printed: spec 818 s, faults 271 s, drc 128 s beside the spec, lvs and pex 5 s each | 25 min | 1099 s (18.3 min) |
| whole `bash .ci/run` | | 55 min | 1255 s (20.9 min) |

The run ended with exit status 0 and SIGNOFF PASS for all three configurations. Against the projection of Section 2.1 the column took 1099 s, not 1280 s: the spec rose by 144 s, not by the 320 s of wall time projected for the benches, and the faults by 133 s, about the 130 s projected for the new one. The extracted read-out ran without rshunt at every corner and in every sample, so the stall that Section 2.1 named as a risk did not occur.

### 1.1 Crossings and extraction cross-check

Step 9 adds one test file to CI, tests/test_extraction.py (44 tests), which reads committed fixtures and takes 0.60 s of wall time and 0.58 CPU seconds alone under `taskset -c 0,1`. klayout-pex and the crossings run outside CI. The whole run was timed again on a fresh clone of commit 01722d7, with the locked files beside it, an empty HOME and CI=true, under `taskset -c 0,1`, while `make crossings` ran on a second fresh clone under `taskset -c 2-7`. The figures are given in the following table.

| Step | Command | Target | Measured |
|---|---|---|---|
| pytest | `python3 -m pytest -q tests` (878 tests, 2 expected failures) | 5 min | 37 s |
| signoff primitives | `signoff run signoff/primitives.toml`, items as printed: drc 15 s, spec 11 s, lvs 9 s, pex 9 s, faults 8 s | 5 min | 52 s |
| signoff ddcc | `signoff run signoff/ddcc.toml`, items as printed: spec 118 s, faults 19 s, drc 9 s, pex 6 s, lvs 1 s | 15 min | 153 s |
| signoff column | `signoff run signoff/column.toml`, items as printed: spec 861 s, faults 309 s, drc 136 s beside the spec, lvs and pex 4 s each | 25 min | 1178 s (19.6 min) |
| whole `bash .ci/run` | 2455 CPU seconds (user and system) | 55 min | 1377 s (22.9 min) |

The run ended with exit status 0 and SIGNOFF PASS for all three configurations. It took 2.0 minutes more than the run of Section 1, with the DDCC's model bench at the five corners (added at 4e6bd52) in its spec and the column's spec and faults slower by 43 s and 38 s, which the crossing run beside it on the other cores may account for. `make crossings` on its clone exited 0 in 754 s with 4294 CPU seconds on six cores. These times are of the development machine. The slower machine on which the same CI once took 50 minutes on two cores was not available here, so no figure of it is given.

### 1.2 Chain input and DDCC area revision

The whole run was timed again on a fresh clone of commit 1da9d16, with the read port's input device of sixteen series gates (column design note, Section 6.2) and the DDCC of its area revision (DDCC design note, Section 13), with the locked files beside it, an empty HOME and CI=true, under `taskset -c 0,1` and `/usr/bin/time -v`, while `make crossings` and a column sign-off ran in the development tree under `taskset -c 2-7`. The figures are given in the following table.

| Step | Command | Target | Measured |
|---|---|---|---|
| pytest | `python3 -m pytest -q tests` (989 tests, 2 expected failures) | 5 min | 40 s |
| signoff primitives | `signoff run signoff/primitives.toml`, items as printed: drc 9 s, spec 9 s, pex 7 s, lvs 6 s, faults 6 s | 5 min | 37 s |
| signoff ddcc | `signoff run signoff/ddcc.toml`, items as printed: spec 114 s, faults 18 s, drc 6 s, pex 4 s, lvs 0 s | 15 min | 142 s |
| signoff column | `signoff run signoff/column.toml`, items as printed: spec 2888 s, faults 828 s, drc 342 s beside the spec, lvs and pex 6 s each | 25 min | 3728 s (62.1 min) |
| whole `bash .ci/run` | 7157 CPU seconds (user and system) | 55 min | 3914 s (65.2 min) |

The run ended with exit status 0 and SIGNOFF PASS for all three configurations, but it took 65.2 minutes against the 60-minute limit and the 55 minutes of the plan. The column's spec rose from 861 s (Section 1.1) to 2888 s and its faults from 309 s to 828 s. The chain puts sixteen devices in place of one in each of the 32 read ports of the column and the replica, and on one core a run of the rw deck at tt now takes 408 CPU seconds, the dot deck at tt 342 and a dotmc sample 70, against about 114, 63 and 15 in the tolerance study of the single gate (column design note, Section 5.1, the dot and dotmc decks there on a partly extracted read-out). KLU as the sparse solver took the dotmc sample to 61 CPU seconds with its error_lsb within 4e-5 LSB, and left the rw deck's 408 unchanged.

### 1.3 Solver sets for the chain

rw.sp and dotmc.sp now take the set reltol4kit, and dot.sp and dotmc.sp KLU as the sparse solver (column design note, Section 5.3). The whole run was timed again on a fresh clone of commit 14a7ae4, in the same way as Section 1.2, while a column sign-off and `make crossings` ran in the development tree under `taskset -c 2-7`. The figures are given in the following table.

| Step | Command | Target | Measured |
|---|---|---|---|
| pytest | `python3 -m pytest -q tests` (1007 tests, 2 expected failures) | 5 min | 48 s |
| signoff primitives | `signoff run signoff/primitives.toml`, items as printed: spec 14 s, drc 14 s, pex 13 s, lvs 11 s, faults 10 s | 5 min | 62 s |
| signoff ddcc | `signoff run signoff/ddcc.toml`, items as printed: spec 155 s, faults 24 s, drc 9 s, pex 4 s, lvs 1 s | 15 min | 193 s |
| signoff column | `signoff run signoff/column.toml`, items as printed: spec 1664 s, faults 264 s, drc 10 s, lvs and pex 8 s each | 25 min | 1954 s (32.6 min) |
| whole `bash .ci/run` | 4126 CPU seconds (user and system) | 55 min | 2194 s (36.6 min) |

The run ended with exit status 0 and SIGNOFF PASS for all three configurations, in 36.6 minutes against 65.2 at 1da9d16. The column's spec fell from 2888 s to 1664 s and its faults from 828 s to 264 s, with its figures within 4e-4 LSB of the run at 1da9d16 (dot_error 0.0765 LSB and dot_error_mc 0.2559 LSB at tt in `signoff run signoff/column.toml` at 14a7ae4, against 0.0765 and 0.2562). The column's DRC took 10 s against 342 s at 1da9d16, where other runs shared the machine more heavily, so part of the difference between the two runs is the load beside them. The column still takes 32.6 minutes against its 25-minute target, and on the slower machine of finding N3 the whole run would exceed 60 minutes. A second fresh clone, of 89c3765 (documents and pending rows changed since 14a7ae4), took 1948 s (32.5 minutes) with 3774 CPU seconds and nothing else running on the machine, the column's spec 1442 s, its faults 286 s and its DRC 103 s beside the spec.

## 2 Column CI-budget repair

The figures below come from one run of `bash .ci/run` on a fresh clone of commit 1d58420 (solver tolerances from the column's tolerance study, the read-stability fault judged at fs and ff_cold, and the crossing rows listed), with the locked files beside it, an empty HOME and CI=true, under `taskset -c 0,1`. The rw, margins and dot decks now run at reltol = 1e-4 with the abstol and chgtol of finding C2, the dotmc deck at reltol = 1e-5 with the kit's abstol and chgtol (column design note, Section 5), and the copy of the planted fault runs the rw bench at two corners instead of five.

| Step | Command | Target | Measured |
|---|---|---|---|
| pytest | `python3 -m pytest -q tests` (784 tests, 2 expected failures) | 5 min | 34 s |
| signoff primitives | `signoff run signoff/primitives.toml`, items as printed: drc 13 s, spec 12 s, lvs 10 s, pex 10 s, faults 6 s | 5 min | 51 s |
| signoff ddcc | `signoff run signoff/ddcc.toml`, items as printed: spec 89 s, faults 19 s, drc 10 s, pex 5 s, lvs 1 s | 15 min | 124 s |
| signoff column | `signoff run signoff/column.toml`, items as printed: spec 674 s, faults 138 s, drc 121 s beside the spec, lvs and pex 1 s each | 25 min | 814 s (13.6 min) |
| whole `bash .ci/run` | | 55 min | 985 s (16.4 min) |

The sign-off rows sum the items as printed, leaving out the column's DRC, which ran beside its spec. The run ended with exit status 0, SIGNOFF PASS for the primitives and the DDCC, and SIGNOFF OPEN for the column, on its six read-out rows that fail until the read-out is laid out. The column sign-off fell from 2480 s at e3a1177 to 814 s. On the same tree `make crossings` ended with exit status 0 on a fresh clone under `taskset -c 2-7` in 601 s, its column part OPEN on the rows that signoff/pending lists under column_crossings.

### 2.1 Projection for the laid-out read-out

The read-out layout adds its extraction to the dot and dotmc benches, a DRC and LVS of cim_readout, and the planted dead read port. The one-core times of the decks were measured in the tolerance study (column design note, Section 5.1), on the schematic of the read-out and on a partly extracted one, the schematic of cim_readout around the extracted cim_column and the DDCC extracted with parasitics "c". The projection is given in the following table, in CPU seconds on one core.

| Part | Today, schematic | Partly extracted, measured | Projected after layout |
|---|---|---|---|
| dot, one corner at reltol4 | 46.5 to 51.0 | 63.1 (tt), 64.4 (ff_cold) | 97, with 50 % for the read-out's own wiring |
| dot, five corners | 249 | | 485 |
| dotmc, one sample at reltol | 11.1 to 13.5 | 14.8, 14.1 (samples 1 and 2) | 22, with the same 50 % |
| dotmc, 40 samples | 480 | | 880 |
| DRC of cim_readout, beside the spec | | | 150, as the column's 121 s and the DDCC's 10 s |
| fault dead_read_port: `make`, extraction and dot at tt | | | 130 |

The projected rise is about 640 CPU seconds on the benches, 150 on the DRC and 130 on the fault, about 460 s of wall time on two cores. The column sign-off would then take about 1280 s (21 minutes) against its 25, and the whole run about 1450 s (24 minutes) against 55. The margin rests on the 50 % allowed for the wiring, cint and the VIN capacitor that the partly extracted netlist leaves out, and on the extracted read-out running without rshunt (design review, finding B3). If it stalls as the column did before finding B2 was mended, the dot benches would need rshunt back and the study of Section 5 again.

## 3 Column read-out

The figures below come from one run of `bash .ci/run` on a fresh clone of commit e3a1177 (read-out schematic with the dot and dotmc benches), with the locked files beside it, an empty HOME and CI=true, under `taskset -c 0,1`. The column sign-off now adds the dot bench at the five corners and the dotmc bench over 40 mismatch samples at tt, both on the schematic of the read-out, to the rw, port and margin benches on the extracted column and the planted read-stability fault.

| Step | Command | Target | Measured |
|---|---|---|---|
| pytest | `python3 -m pytest -q tests` (755 tests, 2 expected failures) | 5 min | 33 s |
| signoff primitives | `signoff run signoff/primitives.toml`, longest item (DRC) as printed, faults 6 s | 5 min | 14 s |
| signoff ddcc | `signoff run signoff/ddcc.toml`, items as printed: spec 90 s, faults 20 s, drc 12 s, pex 5 s, lvs 1 s | 15 min | 128 s |
| signoff column | `signoff run signoff/column.toml`, items as printed: spec 1782 s, faults 698 s, drc 233 s beside the spec, lvs and pex 1 s each | 25 min | 2480 s (41.3 min) |
| whole `bash .ci/run` | | 55 min | 2653 s (44.2 min) |

The run ended with exit status 0, SIGNOFF PASS for the primitives and the DDCC, and SIGNOFF OPEN for the column, on the dot rows that fail until the read-out is laid out. The whole run stays within the 55 minutes of architecture Section 9.3, but the column sign-off takes 16 minutes more than its 25-minute target, which the other steps leave unused. On one core a dot transient takes 108 s at tt and 114 s at ff_cold, and a dotmc sample about 53 s, so the new benches add about 44 CPU-minutes; the rw transients of the spec and of the fault's copy take about 52 more. Two cuts were made before the run: the dot bench writes each pattern in two multi-row steps instead of sixteen row writes, which took its transient at tt from 250 s to 108 s in trial runs beside other jobs, and the dot decks leave out rshunt, without which they stalled at ff_cold (design review, finding B3). Slower edges in the rw bench (0.5 ns and 1 ns against 0.1 ns) saved 12 % in a trial at tt on the schematic and were not taken.

The crossings of the read-out (`signoff sim signoff/column_crossings.toml dot --schematic --samples 0` at eleven conditions, column design note, Section 8.7) run outside CI and took about 12 minutes with two jobs.

## 4 Column layout

The figures below come from one run of `bash .ci/run` on a fresh clone of commit 4f8fe45 (bitcell and column layouts, their extraction, and the column benches on the extracted netlists), with the locked files beside it, an empty HOME and CI=true, under `taskset -c 0,1`. The column sign-off now runs DRC, LVS and extraction on both cells, the rw bench at the five corners on the extracted column, and the planted read-stability fault on a patched copy, which runs the rw bench at the five corners again.

| Step | Command | Target | Measured |
|---|---|---|---|
| pytest | `python3 -m pytest -q tests` (726 tests, 2 expected failures) | 5 min | 47 s |
| signoff primitives | `signoff run signoff/primitives.toml`, items as printed: drc 18 s, spec 17 s, pex 12 s, lvs 10 s, faults 8 s | 5 min | 65 s |
| signoff ddcc | `signoff run signoff/ddcc.toml`, items as printed: spec 142 s, faults 26 s, drc 13 s, pex 6 s, lvs 1 s | 15 min | 188 s |
| signoff column | `signoff run signoff/column.toml`, items as printed: spec 1030 s, faults 1064 s, drc 335 s beside the spec, lvs and pex 2 s each | 25 min | 2094 s (34.9 min) |
| whole `bash .ci/run` | | 55 min | 2349 s (39.2 min) |

The sign-off rows sum the items as printed, and an item's time includes its wait for a free core, so the DRC of the column ran beside its spec and the sums exceed the whole run a little. The run ended with exit status 0, SIGNOFF PASS for the primitives and the DDCC, and SIGNOFF OPEN for the column, on its three dot rows. The column sign-off is already 10 minutes over its target without the dot and dotmc benches of step 8. Each rw transient takes 5.1 to 5.3 minutes on one core, and the spec and the fault's copy run it ten times. A 5 ns slot did not shorten it (column design note, Section 5), so step 8 must find the time elsewhere, for example by a fault that a shorter bench catches, before the 40 dotmc samples are added.

The crossings of the column (`signoff run signoff/column_crossings.toml --only spec`, part of `make crossings`) run outside CI and took 1056 s for their specification item with five jobs under `taskset -c 2-7`, at the same commit.

## 5 Hand-over views

The figures below come from one run of `bash .ci/run` on a fresh clone of commit 89ff5fe (LEF abstract, xschem symbol and datasheet), with the locked files beside it, an empty HOME and the packages already installed, under `taskset -c 0,1`. `make` now writes the LEF abstract, pytest netlists the xschem testbench and renders the datasheet again from its run data, and the DDCC sign-off adds the lef and rebuilt checks.

| Step | Command | Target | Measured |
|---|---|---|---|
| pytest | `python3 -m pytest -q tests` (630 tests, 2 expected failures) | 5 min | 38 s |
| signoff primitives | `signoff run signoff/primitives.toml`, longest item (DRC) as printed, faults 5 s | 5 min | 15 s |
| signoff ddcc | `signoff run signoff/ddcc.toml`, items as printed: spec 103 s, faults 20 s, drc 12 s, pex 5 s, lvs 1 s, lef and rebuilt under 1 s | 15 min | 141 s |
| whole `bash .ci/run` | | 50 min | 193 s |

The run ended with exit status 0, SIGNOFF PASS for the primitives (faults 2 of 2) and SIGNOFF PASS for the DDCC (faults 5 of 5). `make datasheet` runs outside CI and took 101 s on all eight cores of the development machine at commit 10db967, for the sign-off run, the schematic run and the crossing run together.

## 6 Behavioural model

The figures below come from one run of `bash .ci/run` on a fresh clone of commit 0b40b81 (Verilog-A model, its bench and fault, and the widened MC1 and MCR), with the locked files beside it, an empty HOME and the packages already in pip's cache, under `taskset -c 0,1`. `make` now compiles the model with OpenVAF, and the DDCC sign-off runs the model bench at tt, the crossing row at mos_sf and -40 C, and a fifth planted fault.

| Step | Command | Target | Measured |
|---|---|---|---|
| pytest | `python3 -m pytest -q tests` (476 tests, 2 expected failures) | 5 min | 27 s |
| signoff primitives | `signoff run signoff/primitives.toml`, longest item (DRC) as printed, faults 4 s | 5 min | 14 s |
| signoff ddcc | `signoff run signoff/ddcc.toml`, items as printed: spec 99 s, faults 19 s, drc 10 s, pex 5 s, lvs 1 s | 15 min | 134 s |
| whole `bash .ci/run` | | 50 min | 171 s |

The run ended with exit status 0, SIGNOFF PASS for the primitives (faults 2 of 2) and SIGNOFF PASS for the DDCC (faults 5 of 5). The crossings (`make crossings`) run outside CI and ended with exit status 0 at commit 2cb1c55, the DDCC part taking 68 s for its specification item under `taskset -c 0-3`. `make model-fit` runs outside CI as well.

## 7 Noise model

The figures below come from one run of `bash .ci/run` on a fresh clone of commit a3ef5bb (noise model, its planted fault and the Table 1 study), with the locked files beside it, an empty HOME and the packages already in pip's cache, under `taskset -c 0,1`. `make test` now runs the noise model against the schematic's .noise, and the DDCC sign-off runs it again in the copy of its fourth planted fault.

| Step | Command | Target | Measured |
|---|---|---|---|
| pytest | `python3 -m pytest -q tests` (428 tests, 2 expected failures) | 5 min | 21 s |
| noise model | `make check-noise`, timed alone on a second clone | | 1.8 s |
| signoff primitives | `signoff run signoff/primitives.toml`, longest item (spec) as printed, faults 5 s | 5 min | 15 s |
| signoff ddcc | `signoff run signoff/ddcc.toml`, items as printed: spec 80 s, faults 19 s, drc 11 s, pex 9 s, lvs 7 s | 15 min | 126 s |
| whole `bash .ci/run` | | 50 min | 149 s |

The run ended with exit status 0, SIGNOFF PASS for the primitives (faults 2 of 2) and SIGNOFF OPEN for the DDCC (faults 4 of 4), on its two model rows. The Table 1 sweeps (`make table1`) run outside CI and took 35 s with two jobs under `taskset -c 2,3`, once every ngspice run was held to one thread.

## 8 Own rule measurements

The figures below come from one run of `bash .ci/run` on a fresh clone of commit d573d3a (own LU.b and wide-metal measurements, the rule cases and the substrate-tie fault), with the locked files beside it, an empty HOME and the packages already in pip's cache, under `taskset -c 0,1`. `make test` now measures every built layout with the own rule scripts and compares the committed report, and the primitive sign-off runs a second planted fault.

| Step | Command | Target | Measured |
|---|---|---|---|
| pytest | `python3 -m pytest -q tests` (369 tests, 2 expected failures) | 5 min | 13.6 s |
| own rule measurements | `make check-layout-rules` (14 layouts and the 43 rule cases), timed alone on the same clone | | 1.6 s |
| signoff primitives | `signoff run signoff/primitives.toml`, longest item (DRC) as printed, faults 6 s | 5 min | 17 s |
| signoff ddcc | `signoff run signoff/ddcc.toml`, sum of the items as printed: spec 78 s, faults 15 s, drc 10 s, pex 6 s, lvs 1 s | 15 min | 110 s |
| whole `bash .ci/run` | | 50 min | 137 s |

The run ended with exit status 0, SIGNOFF PASS for the primitives (faults 2 of 2) and SIGNOFF OPEN for the DDCC, on its two model rows. The comparison of the rule cases with the kit's deck (`make rules-compare`) runs outside CI and took 8 s on all cores of the development machine.

## 9 Extracted DDCC

The figures below come from one run of `bash .ci/run` on a fresh clone of commit dcc0789 (DDCC layout, extracted sign-off and three planted faults), with an empty HOME and the packages already in pip's cache, under `taskset -c 0,1`. The clone had no copy of the locked files beside it, so the lock check of both configurations read N/A in this run; CI runs it with them in place. The DDCC sign-off now runs DRC, LVS and extraction with resistors and capacitors on the layout, every bench on the extracted netlist, and the three planted faults, each on a patched copy that is rebuilt with `make` or `make ddcc`.

| Step | Command | Target | Measured |
|---|---|---|---|
| pytest | `python3 -m pytest -q tests` (282 tests, 2 expected failures) | 5 min | 6.4 s |
| signoff primitives | `signoff run signoff/primitives.toml`, longest item (DRC) as printed | 5 min | 15 s |
| signoff ddcc | `signoff run signoff/ddcc.toml`, items as printed: spec 84 s, faults 21 s, drc 9 s, pex 7 s, lvs 1 s | 15 min | 108 s |
| whole `bash .ci/run` | | 50 min | 134 s |

The run ended with exit status 0 and SIGNOFF OPEN for the DDCC, on its two model rows. The DDCC figure of 108 s is the wall time of `signoff run signoff/ddcc.toml` run alone under `taskset -c 0,1` on the same tree, with other runs on the other cores of the development machine. The faults check run alone (`--only faults`) took 175 s, because it first runs the specification on the clean copy, which a whole run has already done. The DDCC crossings on the extracted netlist (`signoff run signoff/ddcc_crossings.toml --only spec`, part of `make crossings`) run outside CI and took 124 s under `taskset -c 2,3`.

## 10 Crossing rows of the DDCC

The figures below come from one run of `bash .ci/run` on a fresh clone of commit f129e76 (replica cascode bias and the DDCC crossing rows), with the locked files beside it, an empty HOME and the packages already in pip's cache, under `taskset -c 0,1`. The DDCC sign-off now runs the six crossing rows on top of its six benches at five corners and 40 tracking samples.

| Step | Command | Target | Measured |
|---|---|---|---|
| pytest | `python3 -m pytest -q tests` (257 tests) | 5 min | 10.9 s |
| signoff primitives | `signoff run signoff/primitives.toml`, longest item (DRC) as printed | 5 min | 27 s |
| signoff ddcc | `signoff run signoff/ddcc.toml`, spec item as printed | 15 min | 80 s |
| whole `bash .ci/run` | | 50 min | 127 s |

The run ended with exit status 0. The DDCC crossings (`make crossings`, signoff/ddcc_crossings.toml) run outside CI and took 33 s on all cores of the development machine.

## 11 Step 3 figures

The figures below were measured on a fresh clone of commit b7b3d96 (mirror, cap array, parameter grid and ring check), with the locked files beside it, in the same way as the earlier steps. The primitive sign-off now holds 13 cases, the mirror and cap benches and the planted ring fault.

| Step | Command | Target | Measured |
|---|---|---|---|
| pip install | `python3 -m pip install -r requirements.txt` | 2 min | 14 s |
| make (layouts and netlists) | `make layouts schematics` | 3 min | 0.4 s |
| pytest | `python3 -m pytest -q tests` (243 tests) | 5 min | 6.6 s |
| ring check | `make check-rings` (13 cases) | | 0.3 s |
| signoff primitives | `signoff run signoff/primitives.toml` (13 cases, three benches at 5 corners, one fault) | 5 min | 21 s |
| signoff ddcc | `signoff run signoff/ddcc.toml` (on the schematic) | 15 min | 42 s |
| signoff column | not built yet | 20 min | not run |
| Total | | 50 min | 84 s |

The whole of `bash .ci/run` on the same clone, with an empty HOME and the packages already installed, took 73 s under `taskset -c 0,1` and ended with exit status 0. The crossings of the primitives (`make crossings`) run outside CI and took 12 s.

## 12 Step 2 figures

The figures below were measured on a fresh clone of commit 085d0cb (DDCC schematic, benches and schematic sign-off), on an AMD EPYC machine restricted to cores 0 and 1. The Python packages were installed into a new virtual environment without the pip cache, so that the pip figure includes the downloads that a new machine needs.

| Step | Command | Target | Measured |
|---|---|---|---|
| pip install | `python3 -m pip install -r requirements.txt` | 2 min | 12 s |
| make (layouts and netlists) | `make layouts schematics` | 3 min | 0.8 s |
| pytest | `python3 -m pytest -q tests` (108 tests) | 5 min | 3.4 s |
| signoff primitives | `signoff run signoff/primitives.toml` (6 cases, pair bench at 5 corners) | 5 min | 15 s |
| signoff ddcc | `signoff run signoff/ddcc.toml` (6 benches at 5 corners, 40 tracking samples, on the schematic) | 15 min | 40 s |
| signoff column | not built yet | 20 min | not run |
| Total | | 50 min | 71 s |

The whole of `bash .ci/run` on the same clone, with an empty HOME and the packages already installed, took 57 s under `taskset -c 0,1` and ended with exit status 0.

## 13 Step 1 figures

The step 1 figures were measured in the same way on a fresh clone of commit 15f9c03.

| Step | Measured |
|---|---|
| pip install | 30 s |
| make (layouts and netlists) | 0.3 s |
| pytest (53 tests) | 1.9 s |
| signoff primitives | 24 s |
| whole `bash .ci/run` | 32 s |

## 14 Method

Each step was run alone with `/usr/bin/time -f "%e s" taskset -c 0,1 COMMAND` from the root of the clone. The sign-off runs include every check of the configuration, with DRC, LVS with Magic and Netgen, extraction, the primitive benches and the planted ring fault for the primitives, and the DDCC benches on its schematic. Later steps add a row for each bench or configuration that they bring.
