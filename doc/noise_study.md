<!-- =========================================================================
     noise_study.md  noise model and Table 1 study of the DDCC
     ========================================================================= -->
# DDCC noise study

This note tests the thermal-noise equations and the width table of the reference paper (Noise Minimization in CMOS Current Mode Circuits That Employ Differential Input Stage, Sections III and IV) on the project's DDCC. Every figure was measured on the schematic `cells/ddcc.spice` at tt (mos_tt, 27 C, 1.2 V, 1 uA bias), at 1 MHz, at commit 5ef510e, and `make table1` gave the same figures again at commit 54859d7. Section 2 comes from `make check-noise` (`python3 -m betony.analysis.noise_model`), and Section 3 from `make table1` (`python3 -m betony.analysis.table1`). Neither gives a sign-off figure. `make check-noise` runs in `make test` and in the noise_term_dropped fault of sign-off, and `make table1` runs outside CI in about 35 s on two cores.

## 1 Model

Equation (3) of the paper gives the voltage noise at Y1, and equation (5) the current noise at X. The model keeps their structure and replaces 4kT by one coefficient K for each device type, so every device contributes K gm of drain-current noise power, with gm read from the operating point of the DDCC.

Equation (3) counts M3, M4, M7 and M8 only. The pair M1 and M2 adds the same noise again, so the model also evaluates a corrected form, which adds gm1 on the gain-node side and gm2 on the diode side, refers the diode-side currents through (gm8/gm7)^2 as the paper's equation (1) does, and refers everything through gm1, the device that Y1 drives. The corrected form is the one that is checked. Equation (3) as written is printed beside it. Equation (5) is evaluated as written.

The DDCC devices map onto the equations as shown in the following table.

| Term | DDCC devices compared in .noise | Note |
|---|---|---|
| input pair | M1, M2, M3, M4 | the corrected form counts all four |
| load (2gm8/gm4) | M7, MP, M8 | MP is the sixth unit of the mirror input, its current returns into nd through MCR, so gm7 includes gm of MP |
| M9 to M12 | M9, M10, M11, M12, one term each | equation (5) |

Each term is compared with the per-device contributions of the same .noise run, and each total with the run's total, within 30 % in amplitude. A miss must stand as a miss:noise:ITEM row in signoff/pending, and a listed item that is met fails the check.

## 2 Model against .noise

### 2.1 Noise coefficients

Each coefficient is fitted on single-transistor .noise runs. Every device that the equations name is placed alone, with its fingers, at the terminal voltages it has in the DDCC, and its drain current is sensed by a current-controlled source. K is S_id/gm at 1 MHz, with gm taken from the same run as the gain from the gate to the drain current, and the coefficient of a type is the least-squares fit of S_id = K gm over that type's devices, in relative error. The fit points are shown in the following table.

| Device | Type | VGS (V) | VDS (V) | VSB (V) | ID (uA) | gm (uS) | sqrt(S_id) (pA/sqrt(Hz)) | K/4kT |
|---|---|---|---|---|---|---|---|---|
| M1 | nmos | 0.211 | 0.287 | 0.389 | 1.242 | 34.31 | 0.598 | 0.629 |
| M2 | nmos | 0.211 | 0.296 | 0.389 | 1.251 | 34.52 | 0.600 | 0.630 |
| M3 | nmos | 0.211 | 0.296 | 0.389 | 1.243 | 34.33 | 0.598 | 0.630 |
| M4 | nmos | 0.211 | 0.288 | 0.389 | 1.252 | 34.55 | 0.600 | 0.630 |
| M11 | nmos | 0.409 | 0.599 | 0.000 | 3.078 | 26.40 | 0.582 | 0.773 |
| M12 | nmos | 0.409 | 0.600 | 0.000 | 3.078 | 26.40 | 0.582 | 0.773 |
| M7 | pmos | 0.515 | 0.515 | 0.000 | 2.089 | 20.81 | 0.708 | 1.454 |
| M8 | pmos | 0.515 | 0.376 | 0.000 | 2.494 | 24.85 | 0.774 | 1.455 |
| M9 | pmos | 0.376 | 0.601 | 0.000 | 3.078 | 64.29 | 1.194 | 1.338 |
| M10 | pmos | 0.376 | 0.600 | 0.000 | 3.078 | 64.29 | 1.194 | 1.338 |

PMOS voltages are given as source minus gate, source minus drain and bulk minus source. The fitted coefficients are shown in the following table, with 4kT = 1.658e-20 J at 27 C.

| Type | K (J) | K/4kT |
|---|---|---|
| nmos | 1.103e-20 | 0.665 |
| pmos | 2.306e-20 | 1.391 |

The NMOS inputs run in weak inversion (gm/ID of 27.6 per volt) and read 0.63, close to the n/2 of a subthreshold device. The sinks M11 and M12 run in strong inversion (gm/ID of 8.6 per volt) and read 0.77, so one NMOS coefficient sits 6 % above the inputs and 14 % below the sinks. The PMOS units read well above any long-channel thermal value. The voltage run splits the noise of M8 into 79 % channel noise, 19 % induced gate noise and 2 % flicker noise, and that of M9 into 79 %, 17 % and 4 %, so flicker noise is not what raises them at 1 MHz.

### 2.2 Term by term

Each model figure is compared with the .noise run of the noise bench (benches/ddcc/noise.sp) as shown in the following table. The voltage figures are referred to Y1 and the current figures to X.

| Item | Unit | Model | .noise | Error | Verdict |
|---|---|---|---|---|---|
| eq3_input_pair | nV/sqrt(Hz) | 35.980 | 34.100 | +5.5 % | pass |
| eq3_load | nV/sqrt(Hz) | 31.229 | 31.762 | -1.7 % | pass |
| eq3_total | nV/sqrt(Hz) | 47.642 | 47.452 | +0.4 % | pass |
| eq3_as_written | nV/sqrt(Hz) | 40.004 | 47.452 | -15.7 % | pass |
| eq5_m9 | pA/sqrt(Hz) | 1.218 | 1.191 | +2.2 % | pass |
| eq5_m10 | pA/sqrt(Hz) | 1.218 | 1.140 | +6.9 % | pass |
| eq5_m11 | pA/sqrt(Hz) | 0.539 | 0.576 | -6.4 % | pass |
| eq5_m12 | pA/sqrt(Hz) | 0.539 | 0.560 | -3.7 % | pass |
| eq5_total | pA/sqrt(Hz) | 1.883 | 2.228 | -15.5 % | pass |

Every item holds the 30 % bar on the clean design, so no miss:noise row is listed. Equation (3) as written reads 15.7 % low. It leaves out half of the input-pair power, and the input pairs carry 52 % of the total here, because the loads carry nearly as much (45 %). At a design point where the input devices dominate, it would read lower still.

The check compares every term because a total alone does not show a dropped term. The planted fault noise_term_dropped (tests/faults/noise_term_dropped.patch, a [[fault]] of signoff/ddcc.toml) sets the load term to zero. On a copy with that patch applied, `make check-noise` read the corrected total at 35.980 against 47.452 nV/sqrt(Hz), -24.2 % and inside the bar, and the load term at -100 %, which fails the check. `signoff run signoff/ddcc.toml` catches the fault by that failure.

### 2.3 Devices the equations leave out

The devices that no term of equation (3) stands for are shown in the following table, with their share of the .noise power at Y1.

| Device | Noise (nV/sqrt(Hz)) | Share of the total power |
|---|---|---|
| MC1 | 6.823 | 2.1 % |
| M5 | 3.631 | 0.6 % |
| MB | 3.043 | 0.4 % |
| M9 | 2.285 | 0.2 % |
| MCR | 1.441 | 0.1 % |
| MF1 | 1.163 | 0.1 % |
| M11 | 1.066 | 0.1 % |
| M6 | 0.872 | 0.0 % |
| MF2 | 0.560 | 0.0 % |
| M12 | 0.433 | 0.0 % |
| M10 | 0.273 | 0.0 % |
| all of them | 8.951 | 3.6 % |

The cascode MC1 and its bias MCR, added by the headroom repair, take 2.2 % together. The tails M5 and M6 read 3.6 and 0.9 nV/sqrt(Hz). Their noise is common to both sides of a pair and reaches the output only through the differences between the sides, which this study did not separate.

Equation (5) leaves out 32.3 % of the current-noise power at X. The main part comes from the input stage: M8 (0.644 pA/sqrt(Hz), 8.3 %), M1 to M4 (17.4 % together), and M7 (3.1 %). With X driven by an ideal current source, the voltage noise of the input stage appears at X, and the current that it drives into the 2 pF load and into CC must come from M9, so M10 copies it to Z. At 1 MHz the 2 pF alone, 12.6 uS, turns the 47 nV/sqrt(Hz) at X into about 0.6 pA/sqrt(Hz), and the input-stage share reads 1.2 pA/sqrt(Hz) in all, so CC into the low-impedance cascode source likely carries the rest. The bias and cascode devices take the remaining 3.1 %. Equation (5) therefore reads 15.5 % low on the total, while each of its four terms agrees within 7 %.

## 3 Table 1 reproduction

### 3.1 Method

Four groups are swept one at a time: M1 to M4, M7 and M8 (with MP, so that the mirror keeps its ratio), M9, and M10. The unit finger width of every device of the group is multiplied by 0.5, 0.707, 1, 1.414 and 2, and every other device keeps its design size. Each width runs the benches of sign-off unchanged: noise (vn_y1_nv and in_x_pa), ac (bw_x_mhz with 2 pF), dc (alpha as the mean of its six currents, and rx_kohm) and rz (rz_mohm). The bandwidth of IZ/IX comes from the study bench benches/ddcc/bw_z.sp, an AC current into X beside the 2 pF load, with IZ sensed on the Z source.

The study bench was compared once with a second simulation, a 0.2 uA step of IX, where 0.35 over the 10 % to 90 % rise time of IZ gives 16.4 MHz against the 13.9 MHz of the AC bench at the design point (`tests/test_table1.py`, test_bw_z_against_a_step_response).

A figure reads flat when it moves by less than 5 % of its design value over the whole sweep, and it reads as a turn when two neighbouring widths move it by more than 2 % in each direction. The paper's directions are kept as data in tests/fixtures/noise/table1.toml.

### 3.2 Directions

The directions are shown in the following table. Each cell gives the paper's direction first and the measured one second, as the widths move as the row says.

| Widths | V-noise | I-noise | BW of X | BW of Z | alpha | RX | RZ |
|---|---|---|---|---|---|---|---|
| W M1-M4 ↑ | ↓ / ↓ | – / – | ↓ / ↑ | – / ↓ | – / – | ↓ / ↓ | – / – |
| W M7, M8 ↓ | ↓ / ↓ | – / – | ↑ / ↑ | – / ↑ | – / – | – / ↓↑ | – / – |
| W M9 ↓ | – / – | ↓ / ↓ | – / ↓ | ↑ / ↑↓ | ↑ / ↑ | ↑ / ↑ | – / ↓ |
| W M10 ↑ | – / – | ↓ / ↓ | – / ↑↓ | ↓ / ↓ | ↑ / ↑ | – / – | ↓ / ↓ |

All eight noise directions agree with the paper. Alpha agrees in every row, and RX and RZ in three rows of four. The measured figures of each sweep are shown in the following tables, one for each group, with the width as a multiple of the design's in the first column.

| M1-M4 | V-noise (nV/sqrt(Hz)) | I-noise (pA/sqrt(Hz)) | BW of X (MHz) | BW of Z (MHz) | alpha | RX (kOhm) | RZ (MOhm) |
|---|---|---|---|---|---|---|---|
| 0.5 | 52.48 | 2.262 | 2.554 | 14.31 | 0.9999 | 0.1176 | 1.964 |
| 0.707 | 49.7 | 2.242 | 3.045 | 14.13 | 0.9999 | 0.1145 | 1.964 |
| 1 | 47.45 | 2.228 | 9.308 | 13.9 | 0.9999 | 0.1117 | 1.964 |
| 1.414 | 45.69 | 2.219 | 9.376 | 13.58 | 0.9999 | 0.1092 | 1.964 |
| 2 | 44.33 | 2.217 | 9.275 | 13.16 | 0.9999 | 0.107 | 1.964 |

| M7, M8 | V-noise (nV/sqrt(Hz)) | I-noise (pA/sqrt(Hz)) | BW of X (MHz) | BW of Z (MHz) | alpha | RX (kOhm) | RZ (MOhm) |
|---|---|---|---|---|---|---|---|
| 0.5 | 45.21 | 2.189 | 10.44 | 14.26 | 0.9999 | 0.1163 | 1.964 |
| 0.707 | 46.27 | 2.207 | 9.965 | 14.08 | 0.9999 | 0.1124 | 1.964 |
| 1 | 47.45 | 2.228 | 9.308 | 13.9 | 0.9999 | 0.1117 | 1.964 |
| 1.414 | 48.75 | 2.251 | 3.77 | 13.7 | 0.9999 | 0.115 | 1.964 |
| 2 | 50.14 | 2.275 | 3.432 | 13.41 | 0.9999 | 0.1274 | 1.964 |

| M9 | V-noise (nV/sqrt(Hz)) | I-noise (pA/sqrt(Hz)) | BW of X (MHz) | BW of Z (MHz) | alpha | RX (kOhm) | RZ (MOhm) |
|---|---|---|---|---|---|---|---|
| 0.5 | 47.48 | 1.976 | 8.018 | 13.29 | 1.91 | 0.1364 | 1.468 |
| 0.707 | 47.46 | 2.082 | 8.908 | 13.73 | 1.384 | 0.1213 | 1.717 |
| 1 | 47.45 | 2.228 | 9.308 | 13.9 | 0.9999 | 0.1117 | 1.964 |
| 1.414 | 47.45 | 2.434 | 9.437 | 13.79 | 0.7205 | 0.1051 | 2.189 |
| 2 | 47.46 | 2.729 | 9.268 | 13.41 | 0.5178 | 0.1005 | 2.386 |

| M10 | V-noise (nV/sqrt(Hz)) | I-noise (pA/sqrt(Hz)) | BW of X (MHz) | BW of Z (MHz) | alpha | RX (kOhm) | RZ (MOhm) |
|---|---|---|---|---|---|---|---|
| 0.5 | 47.4 | 2.648 | 3.105 | 16.15 | 0.5249 | 0.1117 | 2.312 |
| 0.707 | 47.42 | 2.398 | 3.357 | 15.11 | 0.7228 | 0.1117 | 2.151 |
| 1 | 47.45 | 2.228 | 9.308 | 13.9 | 0.9999 | 0.1117 | 1.964 |
| 1.414 | 47.5 | 2.113 | 8.362 | 12.55 | 1.389 | 0.1117 | 1.75 |
| 2 | 47.58 | 2.036 | 7.309 | 11.13 | 1.936 | 0.1118 | 1.517 |

### 3.3 Findings

Eight directions differ from the paper. They are explained below from the operating point, read with `python3 -m betony.ddcc.report SCHEMATIC --corner tt` on the swept schematics that `make table1` leaves under build/table1/ (for example build/table1/m1_m4_2/ddcc.spice for M1 to M4 at double width).

1. The bandwidth of VX/VY1 sits on a shelf. At the design point the ac bench crosses -3 dB at 9.31 MHz, while the report reads -2.95 dB already at 4 MHz, so the response stays within a few tenths of a dB of -3 dB over that span. A small change in the depth of the shelf therefore moves the crossing between about 3 MHz and 9 MHz, and the BW-of-X directions of M1 to M4 (↑ where the paper has ↓) and of M10 (a turn where the paper has no effect) are mostly readings of that shelf. The depth follows the input gm. At 4 MHz the response reads -3.32 dB at 0.707 times the input width and -2.60 dB at 1.414 times, and gm1 rises from 30.2 uS at half width to 34.3 uS and 37.4 uS at double width, in weak inversion. The loop's unity-gain frequency is set by the input gm against the compensation capacitor, so wider inputs widen it. The paper's bandwidth of several hundred MHz is set by device capacitance instead, which wider inputs raise.
2. M10 loads the gain node ng with its gate, inside the loop. At half width the response at 4 MHz reads -3.37 dB and the crossing falls to 3.11 MHz. At double width it reads -2.23 dB at 4 MHz, but the crossing comes at 7.31 MHz, earlier than at the design width, so the added gate capacitance lowers the final roll-off.
3. A narrower M9 lowers the bandwidth of VX/VY1 (9.31 MHz to 8.02 MHz at half width), where the paper has no effect. At the same 3.08 uA, half the width lowers gm9 from 64.3 uS to 52.8 uS, and gm9 against the 2 pF at X sets the second pole of the loop, as the architecture's trade-off note (Section 3.4) expects.
4. The bandwidth of IZ/IX falls by 8 % as M1 to M4 widen, where the paper has no effect. M3's gate is X, so its gate capacitance sits beside the 2 pF load and grows with the input width. The likely cause is that the part of IX which the capacitance at X diverts grows with it.
5. The bandwidth of IZ/IX rises by 6 % as M7 and M8 narrow, where the paper has no effect. Narrower loads put less capacitance on nd and ng, so the loop is likely faster, and X then takes a larger part of IX away from the load at high frequency.
6. The bandwidth of IZ/IX turns at the design width of M9 (13.9 MHz, against 13.3 MHz at half and 13.4 MHz at double width), where the paper's table has ↑. The paper's Section IV text says the Z bandwidth improves as M9 narrows only down to a certain width, and here that width is the design width.
7. RX has its least value near the design width of the loads (0.112 kOhm), where the paper has no effect. Wider loads lower VSG7 from 0.515 V to 0.460 V at double width, which raises nd and the cascode gate with it, so MC1 keeps only 97 mV of VDS against a VDSsat of about 115 mV and its gds rises from 5.0 uS to 6.9 uS. The gain node's resistance falls and RX rises to 0.127 kOhm. Narrower loads raise the gds of M8 from 112 nS to 123 nS, and RX rises to 0.116 kOhm.
8. RZ falls as M9 narrows (1.96 MOhm to 1.47 MOhm at half width), where the paper has no effect. M9 and M10 share ng, so at a fixed 3.08 uA in M9 a narrower M9 raises the current of M10 to 5.85 uA, and its gds from 159 nS to 331 nS. RZ follows 1/(gds10 + gds12). The same ratio sets alpha to 1.91, which agrees with the paper.

None of the directions is a specification row, so no finding is listed in signoff/pending. The shelf of item 1 also makes the sign-off figure bw_x_mhz jump. It reads near 9 MHz while the shelf stays above -3 dB and near 3 MHz once it dips below. On the schematic at tt both lie above the 1 MHz row, and the corners were not studied here.
