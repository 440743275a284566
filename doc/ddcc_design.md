<!-- =========================================================================
     ddcc_design.md  DDCC schematic design note
     ========================================================================= -->
# DDCC design note

The DDCC realises VX = VY1 - VY2 + VY3 and IZ = IX from a 1.2 V supply and a 1 uA bias current. It keeps the topology of the reference paper (Noise Minimization in CMOS Current Mode Circuits That Employ Differential Input Stage, Section III, Fig. 2): two NMOS pairs with crossed drains, a PMOS mirror load, and matched PMOS sources for X and Z. The sizes live in `design/ddcc.toml`, and `cells/ddcc.spice` is rendered from it by `python3 -m betony.ddcc.schematic`. Every figure below was measured on the schematic, because the layout follows in step 4.

## 1 Design

Three changes to the plan of the architecture (Section 3.1) were made while sizing, and each is held by a row of the specification.

1. The drains of M1 and M4 reach the gain node ng through the NMOS cascode MC1, and those of M2 and M3 reach the diode node nd through MC2. The input devices then see equal drain voltages whatever the gain node does, so M9 no longer has to match the current density of M7 to hold the tracking error.
2. The compensation is a current buffer and not a nulling resistor. CC runs from X to the source of MC1 (net cg), so its current enters ng through the cascode. The second pole is then set by the small capacitance of ng and not by the 2 pF on X, and nothing depends on a resistor that changes with the corner or with IX (findings R8 and S1). MR is not placed.
3. The tails run at 2.5 uA and the output branches at 3 uA, from unit counts of 2:5:5:6:6 for MB, M5, M6, M11 and M12. The extra tail current lowers the input-referred noise of the pairs and loads (finding R7). The total is 12 uA by hand, so a bias current 20 % high would draw 14.4 uA by hand.

MBC is stacked on MB and biases the cascode gates at the ibias pin, about 0.8 V. MF1 and MF2 are MOS capacitors of 200 um2 and 100 um2 that filter the ibias and vb nodes, because noise on the cascode gates reaches X through CC. MB carries 0.994 uA of the 1 uA bias current in the operating point of Section 2, because the gates on the ibias node leak a few nA, and MF1 has the largest gate area there.

The devices are given in the following table. Every device is made of unit fingers of its group, and the schematic holds one instance per finger.

| Group | Type | Unit w / l (um) | Devices and fingers | Role |
|---|---|---|---|---|
| input | nmos | 7.5 / 2.0 | M1, M2, M3, M4: 2 each | the two pairs, 30 um2 of gate each |
| cascode | nmos | 4.0 / 0.5 | MC1, MC2: 2 each | drain cascodes of the pairs |
| bias | nmos | 2.0 / 8.0 | MB 2, M5 5, M6 5, M11 6, M12 6 | bias diode, tails and sinks |
| stack | nmos | 0.7 / 8.0 | MBC 1 | cascode bias diode |
| load | pmos | 1.4 / 5.0 | M7, M8: 5 each | mirror load, 35 um2 of gate each |
| output | pmos | 1.26 / 4.5 | M9, M10: 6 each | X and Z sources |
| filter_n | nmos | 10 / 10 | MF1 2 | ibias filter |
| filter_p | pmos | 10 / 10 | MF2 1 | vb filter |
| compensation | cap_cmim | 26 / 26 | CC 4 | 4.07 pF from cg (top plate) to X |

## 2 Operating point

The operating point at tt with the Y inputs and Z at 0.6 V and IX = 0 is given in the following table. It was printed by `python3 -m betony.ddcc.report --corner tt --corner ss_hot --corner ff_cold` at commit bde85be, and the noise column is each device's share of the input-referred noise at 1 MHz from the same .noise run. VGS and VDS are signed, so the PMOS rows are negative.

| Device | Fingers | ID (uA) | VGS (V) | VDS (V) | gm (uS) | gm/ID (1/V) | gds (nS) | Noise (nV/sqrt(Hz)) |
|---|---|---|---|---|---|---|---|---|
| M1 | 2 | 1.272 | 0.232 | 0.117 | 34.60 | 27.2 | 1716 | 17.59 |
| M2 | 2 | 1.273 | 0.232 | 0.117 | 34.62 | 27.2 | 1710 | 17.55 |
| M3 | 2 | 1.272 | 0.232 | 0.117 | 34.60 | 27.2 | 1708 | 17.57 |
| M4 | 2 | 1.273 | 0.232 | 0.117 | 34.62 | 27.2 | 1717 | 17.58 |
| MC1 | 2 | 2.545 | 0.310 | 0.173 | 67.51 | 26.5 | 4637 | 8.83 |
| MC2 | 2 | 2.545 | 0.310 | 0.179 | 67.52 | 26.5 | 4612 | 1.19 |
| MB | 2 | 0.994 | 0.295 | 0.295 | 14.64 | 14.7 | 336 | 5.00 |
| M5 | 5 | 2.545 | 0.295 | 0.368 | 37.19 | 14.6 | 778 | 1.59 |
| M6 | 5 | 2.545 | 0.295 | 0.368 | 37.19 | 14.6 | 778 | 1.59 |
| M11 | 6 | 3.248 | 0.295 | 0.600 | 46.51 | 14.3 | 752 | 3.97 |
| M12 | 6 | 3.248 | 0.295 | 0.600 | 46.51 | 14.3 | 752 | 0.31 |
| MBC | 1 | 0.992 | 0.500 | 0.500 | 7.33 | 7.4 | 138 | 11.80 |
| M7 | 5 | 2.545 | -0.536 | -0.536 | 23.30 | 9.2 | 68.5 | 22.49 |
| M8 | 5 | 2.545 | -0.536 | -0.542 | 23.30 | 9.2 | 67.5 | 22.90 |
| M9 | 6 | 3.248 | -0.542 | -0.600 | 29.09 | 9.0 | 80.0 | 4.16 |
| M10 | 6 | 3.248 | -0.542 | -0.600 | 29.09 | 9.0 | 80.0 | 0.66 |
| MF1 | 2 | 0 | 0.795 | 0 | | | | 1.73 |
| MF2 | 1 | 0 | -0.905 | 0 | | | | 0.70 |

The report's totals of 50.5 nV/sqrt(Hz) and 12.59 uA agree with the noise and op benches of the sign-off run of Section 3. The input devices run in weak inversion (gm/ID of 27 per volt) with only 117 mV across them, which the cascode bias sets. The loads and output sources share one current density, so ng and nd sit within 6 mV of each other.

## 3 Figures on the schematic

The figures of every binding row at the five corners are given in the following table. They come from `signoff run signoff/ddcc.toml` at commit a9b3c68, and each value is the worst that its bench printed at that corner. The ac bench prints peaking for 0.5 pF and 2 pF on X at IX of -2, 0 and +2 uA, and the dc bench prints alpha at six currents.

| Row | Limit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| idd (uA) | at most 15 | 12.59 | 12.59 | 12.66 | 12.55 | 12.62 |
| noise_y1 (nV/sqrt(Hz)) | at most 80 | 50.5 | 71.7 | 38.5 | 50.5 | 52.4 |
| noise_x (pA/sqrt(Hz)) | at most 10 | 2.08 | 2.27 | 1.89 | 2.07 | 2.11 |
| alpha, lowest | 0.95 to 1.05 | 0.9997 | 0.9988 | 0.9998 | 0.9998 | 0.9995 |
| bw_x (MHz) | at least 1 | 2.73 | 1.52 | 6.18 | 2.74 | 2.49 |
| peaking (dB) | at most 3 | 0 | 0.04 | 0.52 | 0 | 0 |
| tracking_corners (mV) | at most 15 | 0.47 | 0.28 | 0.18 | 0.80 | 0.71 |
| rx (kOhm), stretch | at most 2 | 0.27 | 0.95 | 0.21 | 0.24 | 0.48 |
| rz (MOhm), stretch | at least 1 | 1.20 | 1.42 | 1.05 | 1.20 | 1.21 |
| tracking_wide (mV), stretch | at most 15 | 4.04 | 1.06 | 1.79 | 7.55 | 3.76 |
| iz_offset (nA), stretch | at most 20 | 0.035 | 0.070 | 0.033 | 0.034 | 0.058 |

The tracking row over 40 mismatch samples at tt reads 5.21 mV as mean plus 3 sigma in the same run, against 15 mV. The area row waits for the layout, and the model rows wait for the Verilog-A model.

Only the tracking row is judged over mismatch. The dc and ac benches were also run over 300 mismatch samples at tt with `signoff sim signoff/ddcc.toml dc --corner tt --schematic --samples 300` (and the same for ac) at commit 63d96ee, with the results in the following table.

| Figure | Least | Greatest | Sigma |
|---|---|---|---|
| alpha | 0.9890 | 1.0109 | 0.0032 |
| rx (kOhm) | 0.257 | 0.293 | 0.006 |
| iz_offset (nA) | 0.02 | 125.6 | 19.3 |
| bw_x (MHz) | 2.50 | 2.99 | 0.09 |
| peaking (dB) | 0 | 0 | 0 |

The Z offset current follows the mismatch of M10 to M9 and of M12 to M11 at 3 uA, so the stretch bound of 20 nA holds at the corners but not over mismatch.

## 4 Budgets

### 4.1 Current

The branch currents against the budget of the architecture (Section 3.3) are given in the following table, at tt from the operating point of Section 2.

| Branch | Budget | This design, by hand | Simulated at tt |
|---|---|---|---|
| MB (bias input) | 1 uA | 1 uA | 0.994 uA |
| M5 tail | 2 uA | 2.5 uA | 2.545 uA |
| M6 tail | 2 uA | 2.5 uA | 2.545 uA |
| M9, M11 output branch | 3 uA | 3 uA | 3.248 uA |
| M10, M12 output branch | 3 uA | 3 uA | 3.248 uA |
| Total | 11 uA | 12 uA | 12.59 uA |

The sinks M11 and M12 carry 8 % more than their share because they sit at 0.6 V while MB sits at 0.295 V. The total stays within 0.12 uA over the five corners of Section 3, because every current is referred to the bias input.

### 4.2 Noise

The input-referred noise at 1 MHz is grouped by contributor in the following table, from the per-device .noise output of the same report run (root sum of squares within each group). The budget column is that of the architecture, held at ss_hot.

| Contributor | Budget at ss_hot | tt | ss_hot |
|---|---|---|---|
| M1 to M4 | 50 | 35.2 | 47.1 |
| M7, M8 | 35 | 32.1 | 44.6 |
| M9 to M12 | 20 | 5.8 | 13.3 |
| MB, MBC, MC1, MC2, M5, M6, MF1, MF2 | none | 15.9 | 27.5 |
| Total | 64 | 50.5 | 71.7 |

The row limit of 80 nV/sqrt(Hz) is met with 8.3 nV/sqrt(Hz) to spare, but the total lies 7.7 nV/sqrt(Hz) above the budget of the plan. The load share is the cause. At 1.2 V the stack from a Y input to vdd holds the tail, the input device, the cascode and the load, and the same report leaves the cascode MC1 with 99 mV at ss_hot and the input devices with 81 mV at ff_cold. The loads therefore cannot take a larger VSG, which would lower their gm over current. The cascode bias (MBC) and the cascode MC1 add 27.5 nV/sqrt(Hz) at ss_hot through CC, which the MOS filters hold down.

## 5 Compensation and peaking

The loop is a two-stage amplifier in unity feedback with 2 pF on X. CC feeds the current of X into ng through MC1, so the unity-gain frequency of the loop is gm3/(2 pi CC), and the second pole is set by the capacitance at ng (mostly the twelve gates of M9 and M10) and not by the load. The X current moves M9 between 1 uA and 5 uA, and the second pole moves with gm9, but it stays well above the unity-gain frequency.

The peaking at every corner, load and X current is given in the following table, in dB. The values were printed by the ac bench in the sign-off run of Section 3. A value of 0 means that the response never rose above its 1 kHz value.

| Corner | 0.5 pF, -2 uA | 0.5 pF, 0 | 0.5 pF, +2 uA | 2 pF, -2 uA | 2 pF, 0 | 2 pF, +2 uA |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 | 0 | 0 |
| ss_hot | 0 | 0 | 0 | 0.038 | 0 | 0 |
| ff_cold | 0 | 0 | 0 | 0 | 0 | 0.522 |
| sf | 0 | 0 | 0 | 0 | 0 | 0 |
| fs | 0 | 0 | 0 | 0 | 0 | 0 |

The closed-loop response is not a single pole. The report of Section 2 puts VX/VY1 at tt 0.98 dB down at 1 MHz and 2.40 dB down at 2 MHz, and then between 2.87 dB and 3.40 dB down from 2.5 MHz to 4 MHz, where the non-dominant pole pair lifts it. The bandwidth figure of 2.73 MHz at tt is the first crossing of that shelf. At ss_hot the same report reads 1.72 dB down at 1 MHz and 4.01 dB at 2 MHz, and the crossing lies at 1.52 MHz.

## 6 Tracking

The tracking error at the sweep points of each Y input is given in the following table, in mV, at ff_cold and tt. It was printed by `python3 -m betony.ddcc.report --track --corner ff_cold --corner tt` at commit a9b3c68.

| Corner | Swept input | 0.50 V | 0.55 V | 0.60 V | 0.65 V | 0.70 V |
|---|---|---|---|---|---|---|
| ff_cold | Y1 | -0.07 | -0.03 | -0.04 | -0.11 | -0.62 |
| ff_cold | Y2 | -1.78 | 0.14 | -0.04 | 0.18 | -1.79 |
| ff_cold | Y3 | -0.02 | -0.03 | -0.04 | -0.12 | -0.68 |
| tt | Y1 | -0.05 | -0.04 | -0.04 | -0.08 | -0.27 |
| tt | Y2 | -3.59 | -0.47 | -0.04 | -0.45 | -4.04 |
| tt | Y3 | -0.03 | -0.04 | -0.04 | -0.08 | -0.28 |

The largest errors over 50 mV either side, 0.18 mV at ff_cold and 0.47 mV at tt, agree with the tracking_corners figures of Section 3. The largest error lies at the ends of the VY2 sweep, as finding R6 predicted, because only that sweep puts the two pairs at common modes 100 mV apart at the wide ends. The tails are 8 um long, so the error at ff_cold stays at 0.18 mV over 50 mV either side.

## 7 Hand calculations

One hand calculation for each kind of bench figure is given in the following table. The simulated values are those of the sign-off run of Section 3 and the report run of Section 2, all at tt.

| Figure | Hand calculation | Hand | Simulated |
|---|---|---|---|
| idd | 1 uA + 2 x 2.5 uA + 2 x 3 uA from the finger counts, plus gds x (VDS - VGS of MB) for M5, M6, M11 and M12 | 12.57 uA | 12.59 uA |
| alpha | 6/6 fingers of M10 over M9, less the current that X loses into its own output conductance, 1 - rx (gds9 + gds11) with the simulated rx | 0.99977 | 0.9997 to 0.9998 |
| rx | 1 / (gm9 gm3 Rng), with Rng = 1 / (gds8 + gds(MC1) / (1 + gm(MC1) / (gds1 + gds4))) = 3.43 MOhm | 290 Ohm | 271 Ohm |
| rz | 1 / (gds10 + gds12) | 1.20 MOhm | 1.20 MOhm |
| bandwidth | unity-gain frequency gm3 / (2 pi CC) = 34.6 uS / (2 pi x 4.07 pF) = 1.35 MHz, which gives a phase of -atan(1 / 1.35) at 1 MHz for a single pole | -36.5 degrees | -40.2 degrees |
| noise_y1 | shot noise of the four input devices, sqrt(2 q ID) / gm each, and 4kT (2/3) n gm of each load with n = 1.3, referred through gm3 | 43.9 nV/sqrt(Hz) | 50.5 nV/sqrt(Hz) |
| noise_x | 4kT (2/3) n gm of M9, M10, M11 and M12 with n = 1.3 | 1.47 pA/sqrt(Hz) | 2.08 pA/sqrt(Hz) |
| tracking | offset sigma of sqrt(4 x (3.9 mV / sqrt(30))^2 + (9.2 x 2.2 mV x sqrt(2/35) x 2.545 uA / 34.6 uS)^2) = 1.47 mV, and mean plus 3 sigma of its magnitude, 0.80 sigma + 3 x 0.60 sigma | 3.8 mV | 5.21 mV |

The noise hand figures leave out the induced gate noise and the flicker noise of the model, and the bias and cascode devices, which account for the difference. The tracking hand figure holds the offset alone, while the bench takes the largest error over the sweeps, which adds the terms of Section 6. The -3 dB figure of the ac bench is not the unity-gain frequency, as Section 5 explains, so the phase at 1 MHz is compared instead.

## 8 Open points

The points below are not closed by the schematic runs.

- The input devices see 81 mV at ff_cold and the cascode MC1 99 mV at ss_hot. Both rows still pass, but little headroom is left for the layout.
- rz is 1.05 MOhm at ff_cold against the stretch bound of 1 MOhm, set by the 8 um bias devices M11 and M12.
- The Z offset current reaches 126 nA over mismatch (Section 3), against the stretch bound of 20 nA, which is judged at the corners only.
- CC takes 2,700 um2 of MIM, more than the stretch area of 1,500 um2 for the whole block.
- The crossings of the architecture (Section 2) were not run, and the bias tolerance crossing at 1.2 uA is estimated at 14.4 uA by hand only.
- Every row is held on the schematic. The figures after extraction come with the layout in step 4.
