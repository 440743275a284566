<!-- =========================================================================
     noise_study.md  noise model and Table 1 study of the DDCC
     ========================================================================= -->
# DDCC noise study

This note tests the thermal-noise equations and the width table of the reference paper (Noise Minimization in CMOS Current Mode Circuits That Employ Differential Input Stage, Sections III and IV) on the project's DDCC. Every figure was measured on the schematic `cells/ddcc.spice` at tt (mos_tt, 27 C, 1.2 V, 1 uA bias), at 1 MHz, at commit 34209e8, whose sizing has the cascode MC1 of 12 fingers and its replica MCR of 6. Section 2 comes from `make check-noise` (`python3 -m betony.analysis.noise_model cells/ddcc.spice --folder build/noise_model`), and Section 3 from `python3 -m betony.analysis.table1 cells/ddcc.spice --folder build/table1 --jobs 2`, the command of `make table1` with its job count given. A second table1 run into another folder printed the same tables. Neither gives a sign-off figure. `make check-noise` runs in `make test` and in the noise_term_dropped fault of sign-off, and the table1 run takes about 45 s on two cores outside CI.

The study was first run at commit 5ef510e, with MC1 of 2 fingers and MCR of 1. The netlist differs from that run only in the fingers of those two devices. Every item of the comparison in Section 2.2 moved by less than 1 %, and every check still holds. The bandwidth of VX/VY1 at the design point fell from 9.31 MHz to 3.65 MHz, which changes the reading of Section 3.3.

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

Each coefficient is fitted on single-transistor .noise runs. Every device that the equations name is placed alone, with its fingers, at the terminal voltages it has in the DDCC, and its drain current is sensed by a current-controlled source. K is S_id/gm at 1 MHz, with gm taken from the same run as the gain from the gate to the drain current, and the coefficient of a type is the least-squares fit of S_id = K gm over that type's devices, in relative error. The fit points that `make check-noise` printed at commit 34209e8 are shown in the following table.

| Device | Type | VGS (V) | VDS (V) | VSB (V) | ID (uA) | gm (uS) | sqrt(S_id) (pA/sqrt(Hz)) | K/4kT |
|---|---|---|---|---|---|---|---|---|
| M1 | nmos | 0.211 | 0.292 | 0.389 | 1.245 | 34.38 | 0.599 | 0.629 |
| M2 | nmos | 0.211 | 0.296 | 0.389 | 1.249 | 34.47 | 0.600 | 0.630 |
| M3 | nmos | 0.211 | 0.296 | 0.389 | 1.248 | 34.46 | 0.600 | 0.630 |
| M4 | nmos | 0.211 | 0.292 | 0.389 | 1.247 | 34.42 | 0.599 | 0.630 |
| M11 | nmos | 0.409 | 0.600 | 0.000 | 3.078 | 26.40 | 0.582 | 0.773 |
| M12 | nmos | 0.409 | 0.600 | 0.000 | 3.078 | 26.40 | 0.582 | 0.773 |
| M7 | pmos | 0.515 | 0.515 | 0.000 | 2.087 | 20.80 | 0.708 | 1.454 |
| M8 | pmos | 0.515 | 0.376 | 0.000 | 2.492 | 24.84 | 0.774 | 1.454 |
| M9 | pmos | 0.376 | 0.600 | 0.000 | 3.078 | 64.30 | 1.194 | 1.338 |
| M10 | pmos | 0.376 | 0.600 | 0.000 | 3.078 | 64.30 | 1.194 | 1.338 |

PMOS voltages are given as source minus gate, source minus drain and bulk minus source. The coefficients that the same `make check-noise` run at commit 34209e8 fitted are shown in the following table, with 4kT = 1.658e-20 J at 27 C.

| Type | K (J) | K/4kT |
|---|---|---|
| nmos | 1.103e-20 | 0.665 |
| pmos | 2.306e-20 | 1.391 |

The NMOS inputs run in weak inversion (gm/ID of 27.6 per volt) and read 0.63, close to the n/2 of a subthreshold device. The sinks M11 and M12 run in strong inversion (gm/ID of 8.6 per volt) and read 0.77, so one NMOS coefficient sits 6 % above the inputs and 14 % below the sinks. The PMOS units read well above any long-channel thermal value. The component spectra of the same voltage run (build/noise_model/voltage.sp, run again with ngspice to print them) split the noise of M8 into 79 % channel noise, 19 % induced gate noise and 2 % flicker noise, and that of M9 into 78 %, 17 % and 4 %, so flicker noise is not what raises them at 1 MHz. The wider cascode does not touch the fit, and both coefficients read as they did at 5ef510e.

### 2.2 Term by term

Each model figure is compared with the .noise run of the noise bench (benches/ddcc/noise.sp). The comparison that `make check-noise` printed at commit 34209e8 is shown in the following table. The voltage figures are referred to Y1 and the current figures to X.

| Item | Unit | Model | .noise | Error | Verdict |
|---|---|---|---|---|---|
| eq3_input_pair | nV/sqrt(Hz) | 35.820 | 34.105 | +5.0 % | pass |
| eq3_load | nV/sqrt(Hz) | 31.116 | 31.551 | -1.4 % | pass |
| eq5_m9 | pA/sqrt(Hz) | 1.218 | 1.191 | +2.3 % | pass |
| eq5_m10 | pA/sqrt(Hz) | 1.218 | 1.135 | +7.3 % | pass |
| eq5_m11 | pA/sqrt(Hz) | 0.539 | 0.576 | -6.4 % | pass |
| eq5_m12 | pA/sqrt(Hz) | 0.539 | 0.558 | -3.3 % | pass |
| eq3_total | nV/sqrt(Hz) | 47.448 | 47.146 | +0.6 % | pass |
| eq3_as_written | nV/sqrt(Hz) | 40.071 | 47.146 | -15.0 % | pass |
| eq5_total | pA/sqrt(Hz) | 1.883 | 2.225 | -15.4 % | pass |

Every item holds the 30 % bar on the clean design, so no miss:noise row is listed. Equation (3) as written reads 15.0 % low. It leaves out half of the input-pair power, and the input pairs carry only 52 % of the total here, since the loads carry nearly as much (45 %). At a design point where the input devices dominate, it would read lower still.

The check compares every term because a total alone does not show a dropped term. The planted fault noise_term_dropped (tests/faults/noise_term_dropped.patch, a [[fault]] of signoff/ddcc.toml) sets the load term to zero. On a copy of the project at 34209e8 with that patch applied, `make check-noise` read the corrected total at 35.820 against 47.146 nV/sqrt(Hz), -24.0 % and inside the bar, and the load term at -100 %. The check failed with FAIL eq3_load, the line that the fault's entry in signoff/ddcc.toml expects. The sign-off run itself was not repeated at 34209e8.

### 2.3 Devices the equations leave out

The devices that no term of equation (3) stands for, with their share of the .noise power at Y1, are shown in the following table from `make check-noise` at commit 34209e8.

| Device | Noise (nV/sqrt(Hz)) | Share of the total power |
|---|---|---|
| MC1 | 5.718 | 1.5 % |
| M5 | 3.391 | 0.5 % |
| MB | 2.900 | 0.4 % |
| M9 | 2.502 | 0.3 % |
| MCR | 1.285 | 0.1 % |
| M11 | 1.169 | 0.1 % |
| MF1 | 1.099 | 0.1 % |
| M6 | 0.744 | 0.0 % |
| MF2 | 0.533 | 0.0 % |
| M12 | 0.413 | 0.0 % |
| M10 | 0.273 | 0.0 % |
| all of them | 8.011 | 2.9 % |

The cascode MC1 and its bias MCR, added by the headroom repair, take 1.6 % together, against 2.2 % with the narrower cascode of 5ef510e. MC1 alone fell from 6.8 to 5.7 nV/sqrt(Hz). The tails M5 and M6 read 3.4 and 0.7 nV/sqrt(Hz). Their noise is common to both sides of a pair and reaches the output only through the differences between the sides, which this study did not separate.

The devices that no term of equation (5) stands for, with their share of the .noise power at X, are shown in the following table from the same run.

| Device | Noise (pA/sqrt(Hz)) | Share of the total power |
|---|---|---|
| M8 | 0.665 | 8.9 % |
| M2 | 0.486 | 4.8 % |
| M3 | 0.466 | 4.4 % |
| M4 | 0.458 | 4.2 % |
| M1 | 0.445 | 4.0 % |
| M7 | 0.389 | 3.1 % |
| MCR | 0.226 | 1.0 % |
| MC1 | 0.156 | 0.5 % |
| MB | 0.150 | 0.5 % |
| M5 | 0.142 | 0.4 % |
| M6 | 0.121 | 0.3 % |
| MP | 0.107 | 0.2 % |
| MF2 | 0.028 | 0.0 % |
| MF1 | 0.013 | 0.0 % |
| all of them | 1.265 | 32.3 % |

Equation (5) leaves out 32.3 % of the current-noise power at X. The main part comes from the input stage: M8 (8.9 %), M1 to M4 (17.4 % together) and M7 (3.1 %). With X driven by an ideal current source, the voltage noise of the input stage appears at X, and the current that it drives into the 2 pF load and into CC must come from M9, so M10 copies it to Z. At 1 MHz the 2 pF alone, 12.6 uS, turns the 47 nV/sqrt(Hz) at X into about 0.6 pA/sqrt(Hz), and the input-stage share reads 1.2 pA/sqrt(Hz) in all, so CC into the low-impedance cascode source likely carries the rest. The bias, cascode and mirror devices take the remaining 2.9 %. Equation (5) therefore reads 15.4 % low on the total, while each of its four terms agrees within 8 %.

## 3 Table 1 reproduction

### 3.1 Method

Four groups are swept one at a time: M1 to M4, M7 and M8 (with MP, so that the mirror keeps its ratio), M9, and M10. The unit finger width of every device of the group is multiplied by 0.5, 0.707, 1, 1.414 and 2, and every other device keeps its design size. Each width runs the benches of sign-off unchanged: noise (vn_y1_nv and in_x_pa), ac (bw_x_mhz with 2 pF), dc (alpha as the mean of its six currents, and rx_kohm) and rz (rz_mohm). The bandwidth of IZ/IX comes from the study bench benches/ddcc/bw_z.sp, an AC current into X beside the 2 pF load, with IZ sensed on the Z source.

The study bench is compared with a second simulation, a 0.2 uA step of IX, in test_bw_z_against_a_step_response of `tests/test_table1.py`, which holds the two within 30 %. At commit 34209e8 the deck of that test, run on its own to print both figures, gave 15.7 MHz from 0.35 over the 10 % to 90 % rise time of IZ, against 13.5 MHz from the AC bench at the design point.

A figure reads flat when it moves by less than 5 % of its design value over the whole sweep, and it reads as a turn when two neighbouring widths move it by more than 2 % in each direction. The paper's directions are kept as data in tests/fixtures/noise/table1.toml, which does not depend on the sizing.

### 3.2 Directions

The directions that the table1 run printed at commit 34209e8 are shown in the following table. Each cell gives the paper's direction first and the measured one second, as the widths move as the row says.

| Widths | V-noise | I-noise | BW of X | BW of Z | alpha | RX | RZ |
|---|---|---|---|---|---|---|---|
| W M1-M4 ↑ | ↓ / ↓ | – / – | ↓ / ↑ | – / ↓ | – / – | ↓ / ↓ | – / – |
| W M7, M8 ↓ | ↓ / ↓ | – / – | ↑ / ↑ | – / ↑ | – / – | – / ↓↑ | – / – |
| W M9 ↓ | – / – | ↓ / ↓ | – / ↓↑ | ↑ / ↑↓ | ↑ / ↑ | ↑ / ↑ | – / ↓ |
| W M10 ↑ | – / – | ↓ / ↓ | – / ↑↓ | ↓ / ↓ | ↑ / ↑ | – / – | ↓ / ↓ |

All eight noise directions agree with the paper. Alpha agrees in every row, and RX and RZ in three rows of four. Against the run at 5ef510e, one measured direction changed: the bandwidth of VX/VY1 as M9 narrows now reads a turn (↓↑) where it read ↓. Both readings differ from the paper's dash, so the same eight cells differ from the paper as before, and no direction that agreed with the paper now disagrees.

The figures of each sweep that the same run printed are shown in the following tables, one for each group, with the width as a multiple of the design's in the first column.

| M1-M4 | V-noise (nV/sqrt(Hz)) | I-noise (pA/sqrt(Hz)) | BW of X (MHz) | BW of Z (MHz) | alpha | RX (kOhm) | RZ (MOhm) |
|---|---|---|---|---|---|---|---|
| 0.5 | 52.12 | 2.259 | 2.533 | 13.91 | 0.9999 | 0.1161 | 1.964 |
| 0.707 | 49.37 | 2.239 | 2.963 | 13.76 | 0.9999 | 0.113 | 1.964 |
| 1 | 47.15 | 2.225 | 3.647 | 13.55 | 0.9999 | 0.1102 | 1.964 |
| 1.414 | 45.4 | 2.216 | 7.993 | 13.25 | 0.9999 | 0.1077 | 1.964 |
| 2 | 44.06 | 2.213 | 8.165 | 12.86 | 0.9999 | 0.1055 | 1.964 |

| M7, M8 | V-noise (nV/sqrt(Hz)) | I-noise (pA/sqrt(Hz)) | BW of X (MHz) | BW of Z (MHz) | alpha | RX (kOhm) | RZ (MOhm) |
|---|---|---|---|---|---|---|---|
| 0.5 | 44.99 | 2.185 | 4.07 | 13.88 | 1 | 0.1144 | 1.964 |
| 0.707 | 46.01 | 2.204 | 3.792 | 13.72 | 1 | 0.1107 | 1.964 |
| 1 | 47.15 | 2.225 | 3.647 | 13.55 | 0.9999 | 0.1102 | 1.964 |
| 1.414 | 48.39 | 2.248 | 3.48 | 13.36 | 0.9999 | 0.1131 | 1.964 |
| 2 | 49.69 | 2.273 | 3.29 | 13.08 | 0.9999 | 0.1244 | 1.964 |

| M9 | V-noise (nV/sqrt(Hz)) | I-noise (pA/sqrt(Hz)) | BW of X (MHz) | BW of Z (MHz) | alpha | RX (kOhm) | RZ (MOhm) |
|---|---|---|---|---|---|---|---|
| 0.5 | 47.18 | 1.975 | 3.796 | 12.78 | 1.911 | 0.1338 | 1.468 |
| 0.707 | 47.16 | 2.079 | 3.694 | 13.29 | 1.384 | 0.1195 | 1.717 |
| 1 | 47.15 | 2.225 | 3.647 | 13.55 | 0.9999 | 0.1102 | 1.964 |
| 1.414 | 47.14 | 2.43 | 3.707 | 13.54 | 0.7205 | 0.1037 | 2.189 |
| 2 | 47.15 | 2.724 | 4.04 | 13.24 | 0.5178 | 0.09911 | 2.386 |

| M10 | V-noise (nV/sqrt(Hz)) | I-noise (pA/sqrt(Hz)) | BW of X (MHz) | BW of Z (MHz) | alpha | RX (kOhm) | RZ (MOhm) |
|---|---|---|---|---|---|---|---|
| 0.5 | 47.09 | 2.643 | 3.084 | 15.58 | 0.5249 | 0.1101 | 2.312 |
| 0.707 | 47.11 | 2.394 | 3.268 | 14.65 | 0.7228 | 0.1102 | 2.15 |
| 1 | 47.15 | 2.225 | 3.647 | 13.55 | 0.9999 | 0.1102 | 1.964 |
| 1.414 | 47.2 | 2.111 | 6.455 | 12.3 | 1.389 | 0.1102 | 1.75 |
| 2 | 47.28 | 2.034 | 5.843 | 10.93 | 1.936 | 0.1103 | 1.517 |

### 3.3 Findings

Eight directions differ from the paper. They are explained below from the operating point, read with `python3 -m betony.ddcc.report SCHEMATIC --corner tt` on the swept schematics that the table1 run leaves under build/table1/ (for example build/table1/m1_m4_2/ddcc.spice for M1 to M4 at double width), and from the response of VX/VY1 that the ac bench writes to response.dat in the same folders. Every figure below comes from those runs at commit 34209e8.

1. The bandwidth of VX/VY1 sits on a shelf. At the design point the response is 3.18 dB down at 4.7 MHz, recovers to 3.02 dB down at 6.7 MHz and falls away only above 7.5 MHz (3.62 dB down at 8.4 MHz). The shelf dips just below -3 dB, so the ac bench crosses at 3.65 MHz. At 5ef510e the shelf stayed above -3 dB and the crossing lay at 9.31 MHz. The report reads 3.10 dB down at 4 MHz today against 2.95 dB then, so the wider cascode deepened the shelf by about 0.15 dB, and the crossing moved from the far end of the shelf to its near end. The BW-of-X directions of M1 to M4 (↑ where the paper has ↓) and of M10 (a turn where the paper has no effect) are mostly readings of that shelf. The depth follows the input gm. At 4 MHz the response reads 3.48 dB down at 0.707 times the input width and 2.74 dB down at 1.414 times, and gm1 rises from 30.2 uS at half width to 34.4 uS and 37.5 uS at double width, in weak inversion. At 1.414 and 2 times the input width the shelf stays above -3 dB (at most 2.79 and 2.40 dB down), and the crossing moves out to 7.99 and 8.17 MHz. The loop's unity-gain frequency is set by the input gm against the compensation capacitor, so wider inputs widen it. The paper's bandwidth of several hundred MHz is set by device capacitance instead, which wider inputs raise.
2. M10 loads the gain node ng with its gate, inside the loop. At half width the response at 4 MHz reads 3.44 dB down and the crossing falls to 3.08 MHz. At 1.414 and 2 times the width the shelf stays above -3 dB (2.56 dB down at 4 MHz at double width), but the final roll-off comes earlier. At 8.4 MHz the response reads 3.62 dB down at the design width, 4.62 dB at 1.414 times and 6.39 dB at double width, so the crossing lies at 6.46 MHz and then at 5.84 MHz, and the added gate capacitance lowers the final roll-off.
3. The bandwidth of VX/VY1 turns as M9 narrows (4.04 MHz at double width, 3.65 MHz at the design width and 3.80 MHz at half width), where the paper has no effect. At 5ef510e it fell steadily, from 9.31 MHz to 8.02 MHz at half width. At the same 3.08 uA, half the width lowers gm9 from 64.3 uS to 52.8 uS, and gm9 against the 2 pF at X sets the second pole of the loop, as Section 3.4 of the betony-conveyor architecture expects. The response shows that pole (4.87 dB down at 8.4 MHz at half width, against 3.62 dB at the design width), but every crossing of this sweep now lies on the shelf between 3.6 MHz and 4.1 MHz, so the bench figure no longer follows gm9.
4. The bandwidth of IZ/IX falls by 8 % of its design value as M1 to M4 widen (13.91 MHz to 12.86 MHz), where the paper has no effect. M3's gate is X, so its gate capacitance sits beside the 2 pF load and grows with the input width. The likely cause is that the part of IX which the capacitance at X diverts grows with it.
5. The bandwidth of IZ/IX rises by 6 % as M7 and M8 narrow (13.08 MHz to 13.88 MHz), where the paper has no effect. Narrower loads put less capacitance on nd and ng, so the loop is likely faster, and X then takes a larger part of IX away from the load at high frequency.
6. The bandwidth of IZ/IX turns between the design width of M9 and 1.414 times it (13.55 MHz and 13.54 MHz, against 12.78 MHz at half and 13.24 MHz at double width), where the paper's table has ↑. The paper's Section IV text says the Z bandwidth improves as M9 narrows only down to a certain width, and here that width lies at or just above the design width.
7. RX has its least value at the design width of the loads (0.110 kOhm), where the paper has no effect. Wider loads lower VSG7 from 0.515 V to 0.460 V at double width, which raises nd and the cascode gate with it. MC1 then keeps only 91 mV of VDS against a VDSsat of 111 mV (143 mV at the design width), and its gds rises from 5.7 uS to 7.7 uS. The gain node's resistance falls and RX rises to 0.124 kOhm. Narrower loads raise the gds of M8 from 112 nS to 123 nS, and RX rises to 0.114 kOhm.
8. RZ falls as M9 narrows (1.96 MOhm to 1.47 MOhm at half width), where the paper has no effect. M9 and M10 share ng, so at a fixed 3.08 uA in M9 a narrower M9 raises the current of M10 to 5.85 uA, and its gds from 159 nS to 331 nS. RZ follows 1/(gds10 + gds12). The same ratio sets alpha to 1.91, which agrees with the paper.

None of the directions is a specification row, so no finding is listed in signoff/pending. The shelf of item 1 also makes the sign-off figure bw_x_mhz jump. It reads near 8 to 9 MHz while the shelf stays above -3 dB and near 3 to 4 MHz once it dips below. On the schematic at tt the sizing of 34209e8 sits on the low side, at 3.65 MHz, which still lies above the 1 MHz row. The corners were not studied here.
