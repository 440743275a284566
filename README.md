<!-- =========================================================================
     README.md  betony-conveyor set-up, build and test
     ========================================================================= -->
# betony-conveyor

betony-conveyor is a micropower differential difference current conveyor (DDCC) in IHP SG13G2 at 1.2 V, used as the current-mode read-out of a 16-row compute-in-memory column. Every transistor, guard ring and capacitor is drawn by the project's own klayout.db generators in `betony/`.

## 1 Tools

The project runs on a machine that has the following tools on its path. The Python packages are listed in `requirements.txt`.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows |
| Magic, Netgen, KLayout, ngspice 45 | called by `signoff` |
| OpenVAF | compiles the Verilog-A model of the DDCC |
| xschem | netlists the DDCC testbench in batch mode for the symbol check |
| Python 3.11 with the packages of `requirements.txt` | generators and own tests |
| klayout-pex 0.11.1 on the machine's Python 3.12 or later | the extraction cross-check outside CI, installed by `make extraction` |

The IHP SG13G2 kit is read from `$PDK_ROOT/ihp-sg13g2`.

## 2 Commands

The two commands below do all the set-up.

| Command | What it does |
|---|---|
| `make` | installs the Python packages of `requirements.txt` (once, behind the stamp `build/.requirements`), builds every primitive layout, the DDCC schematic and the DDCC layout into `build/`, compiles the DDCC's Verilog-A model into `build/osdi/ddcc.osdi`, writes its LEF abstract into `build/lef/ddcc.lef`, and runs the ring check on every built layout |
| `make test` | does the same set-up, runs the own tests (pytest), the ring check and the own LU.b and wide-metal measurements on every built layout, the noise model of equations (3) and (5) against the schematic's .noise (`make check-noise`), and then `signoff run` on each configuration |

`make` leaves the sign-off runs to `make test`, because a planted fault of `signoff/ddcc.toml` builds its patched copy with `make`. CI calls `bash .ci/run`, which installs the Python packages, runs `make test` and prints `signoff/pending`. The own measurements fail `make test` when a layout breaks LU.b or a wide-metal spacing rule, and when the committed report `doc/layout_rules.md` differs from the layouts just built, which `make layout-rules` writes again. Outside CI, `make rules-compare` runs the kit's DRC deck on the rule cases of `tests/cases/rules/` and records what it reports in `tests/fixtures/rules/kit_deck.toml`, `make characterise` prints the DDCC operating point and noise tables of the design note, `make table1` runs the width sweeps of the noise study (`doc/noise_study.md`) beside the reference paper's Table 1, `make crossings` measures the primitive, DDCC and column rows between the sign-off corners (the crossings of architecture Section 2) on the extracted netlists, `make extraction` (also run by `make characterise`) installs klayout-pex from `requirements-kpex.txt` into its own virtual environment under `build/kpex` with the machine's Python 3.12 or later, extracts ddcc, cim_column and cim_readout with it and compares every port net's capacitance with the sign-off extraction, writing `tests/fixtures/extraction/CELL.toml` (extraction note, `doc/extraction.md`), `make model-fit` refits the DDCC model cards `models/ddcc_CORNER.inc` from the model bench at the five sign-off corners on the extracted netlist and keeps the bench's vectors in `tests/fixtures/model/CORNER`, `make column-hand` prints the read-port hand figures of the column design note (`doc/column_design.md`), and `python3 -m betony.column.hand design/column.toml --size 16x0.2/0.5 --corners signoff/column_crossings.toml` those of another input device (N series gates of W/L um) at the crossing conditions, `make rw-deck` writes the generated decks `benches/column/rw.sp`, `benches/column/margins.sp`, `benches/column/dot.sp` and `benches/column/dotmc.sp` again, which a test compares with their generators, `python3 -m betony.column.tolerance_study` runs the folders of a `signoff sim` run again at looser solver tolerances and tabulates time points, CPU seconds and figures (column design note, Section 5), and `make grid` rewrites the primitive cases, their benches and `signoff/primitives.toml` from `betony/primitives/grid.py`.

## 3 Sign-off

A configuration is signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason, so the work is not signed off yet. The specification tables and corners are the locked copies `signoff/*.limits.toml`, which are never edited.

| Configuration | Cells |
|---|---|
| `signoff/primitives.toml` | transistor, pair, mirror and cap_cmim array cases in their guard rings (`tests/cases/primitives/`), generated with the grid, and the planted ring and substrate-tie faults |
| `signoff/ddcc.toml` | the DDCC layout (`build/gds/ddcc.gds`): DRC, LVS, extraction with resistors and capacitors, every specification row on the extracted netlist, the Verilog-A model against the extracted netlist at tt, three planted layout and sizing faults, the planted noise-model fault and the planted model fault |
| `signoff/column.toml` | the bitcell, the 16-row column and the read-out (`cells/bitcell.spice`, `cells/cim_column.spice`, `cells/cim_readout.spice` and their layouts in `build/gds/`, drawn from `design/column.toml` by `make column`, the read-out around the DDCC's own cell): DRC, LVS and extraction, the read-port, margin and write-and-read benches on the extracted column and the dot-product bench on the extracted read-out at the five corners, the mismatch benches over 40 samples at tt, and the planted read-stability and dead read-port faults |
| `signoff/primitives_crossings.toml` | the primitive rows at the crossings of the operating conditions, run outside CI |
| `signoff/ddcc_crossings.toml` | the DDCC rows at the same crossings and at 0.8 uA and 1.2 uA of bias current, run outside CI |
| `signoff/column_crossings.toml` | the column rows at the same crossings and at 80 nA and 120 nA of unit current, run outside CI |

## 4 Layout

| Path | Contents |
|---|---|
| `betony/tech.py` | SG13G2 layers and the drawing rules, by rule name |
| `betony/primitives/` | `mos`, `pair`, `mirror`, `ptap_ring`, `nwell_ring`, `cmim_array`, the case builder and the parameter grid |
| `betony/checks/` | guard ring enclosure check, the own LU.b and wide-metal measurements, the drawing of their rule cases, and the net capacitance comparison of two extracted netlists (`extraction.py`) |
| `betony/ddcc/` | DDCC schematic renderer, layout generator (`layout.py`) and its operating-point and noise report |
| `betony/column/` | bitcell, column and read-out schematic renderer, the column's layout generator (`layout.py`), the read-out's (`readout_layout.py`), and the deck writers and post scripts of the column benches |
| `betony/views/` | pin table reader, LEF writer, xschem symbol check, datasheet, fit of the DDCC model card and the model bench's error script |
| `models/` | Verilog-A model of the DDCC (`ddcc.va`) and its generated cards, one for each sign-off corner (`ddcc_tt.inc` and so on) |
| `design/pins.toml` | direction, use, nominal value and range of every DDCC pin, read by the LEF writer and the datasheet |
| `xschem/`, `lef/` | DDCC symbol and testbench, and the generated LEF abstract |
| `betony/analysis/` | noise model of the reference paper's equations (3) and (5), and the Table 1 width sweeps |
| `betony/spice.py` | ngspice runs with the kit's models, shared by the report, the studies and the tests |
| `design/ddcc.toml` | DDCC device sizes in unit fingers, read by both the schematic renderer and the layout generator |
| `cells/ddcc.spice` | DDCC schematic, generated from the sizing file |
| `benches/primitives/`, `benches/ddcc/` | ngspice benches held by the specification rows, and the study bench `bw_z.sp` |
| `signoff/` | configurations, locked limits and the pending list |
| `doc/` | DDCC datasheet and its plots, primitive note, DDCC design note, column design note, noise study, extraction cross-check, generated layout rule report, design review table and CI budget |
| `tests/` | pytest tests, with case inputs in `tests/cases/`, the kit deck's record, the paper's Table 1 directions, the model bench's vectors, the per-net capacitances of both extractions and the datasheet's run data in `tests/fixtures/` and planted faults in `tests/faults/` |

## 5 Hand-over views

A designer who takes the DDCC over uses the four views in the following table. The sign-off run compares the committed LEF with the one just built, and `make test` renders the datasheet again from its committed run data and compares both.

| View | File | Made by |
|---|---|---|
| xschem symbol and testbench | `xschem/ddcc.sym`, `xschem/ddcc_tb.sch` | drawn in xschem; `make check-symbol` netlists the testbench and compares the instance's pins with the ports of `cells/ddcc.spice` |
| LEF abstract | `lef/ddcc.lef` | `make lef` writes `build/lef/ddcc.lef` from the built GDS, and `make lef-update` copies it over the committed file |
| Verilog-A model | `models/ddcc.va`, `models/ddcc_CORNER.inc` | `make model` compiles it, and `make model-fit` refits the cards |
| Datasheet | `doc/ddcc_datasheet.md`, `doc/datasheet/*.svg` | `make datasheet` runs the sign-off, schematic and crossing runs, copies what it needs into `tests/fixtures/datasheet` and renders the datasheet from that copy |
