<!-- =========================================================================
     ddcc_design.md  DDCC design note, schematic and layout
     ========================================================================= -->
# DDCC design note

The DDCC realises VX = VY1 - VY2 + VY3 and IZ = IX from a 1.2 V supply and a 1 uA bias current. It keeps the topology of the reference paper (Noise Minimization in CMOS Current Mode Circuits That Employ Differential Input Stage, Section III, Fig. 2): two NMOS pairs with crossed drains, a PMOS mirror load, and matched PMOS sources for X and Z. The sizes live in `design/ddcc.toml`, and `cells/ddcc.spice` is rendered from it by `python3 -m betony.ddcc.schematic`. MC1 and MCR were widened six times, to 12 and 6 fingers, to hold the tracking error at mos_sf and -40 C (Section 11). The figures of Sections 2 to 9 were measured on the schematic of commit 34209e8, which holds that sizing, and Section 10 gives the layout and the figures after extraction at the same commit. Section 12 describes the behavioural model. The signed-off figures, with the pins, the corners and the plots, are collected in the DDCC datasheet (`doc/ddcc_datasheet.md`), which `make datasheet` writes. Section 13 revises the sizes and the floorplan for area, and the design is now its third attempt, 84.3 um by 51.8 um (`signoff run signoff/ddcc.toml` at b93e313). Sections 2 to 12 describe the first release at 34209e8 where they do not say otherwise, and the device table below holds the revised sizes.

## 1 Design

The design departs from the plan of the architecture (Section 3.1) in the ways listed below, and each is held by a row of the specification.

1. The drains of M1 and M4 reach the gain node ng through the NMOS cascode MC1. M2 and M3 drain straight into the diode node nd, with no cascode, because the stack from a Y input to vdd has room for only one saturated device above the input pair on the nd side at 125 C (Section 2).
2. The gate of MC1 (net vc) is set by MCR, a diode-connected replica of MC1 between vc and nd. MCR runs at 75 % of the current density of MC1, and the source of MC1 (net cg) sits within 5.3 mV of nd at every condition that Section 2 gives. M1 and M4 therefore see nearly the VDS of M2 and M3, which holds the systematic tracking error under 2 mV. Both run deep in weak inversion (12 and 6 fingers), so that VGS(MCR) stays low at mos_sf and -40 C and MP keeps nearly its share of the mirror current (Section 11).
3. MCR is fed by MP, a sixth unit of the mirror input. The current of MP returns into nd through MCR, so M7 and MP together carry the drains of M2 and M3, and M8 has six units to match them. The cascode bias costs no supply current and has no state without current, because nd conducts whenever the tails do.
4. The compensation is a current buffer. CC (3 units, 3.05 pF) runs from X to cg, so its current enters ng through MC1, and MR is not placed.
5. MF1, a MOS capacitor of 200 um2, filters vc against the tail node s1 and not against vss. With its channel at vss, its gate tunnelling current at 125 C was drawn from the 0.4 uA of MCR, which moved cg away from nd and unbalanced the mirror. Against s1 it holds about 0.45 V at 125 C and 1.2 V instead of 0.9 V, and the tunnelling current, which grows steeply with the oxide voltage, no longer matters. The tail node follows the common mode of pair 1, so vc also follows VY1/2 at high frequency, which adds a feedforward path through CC (Section 7).
6. M9 and M10 run in weak inversion (4.5 um / 1.5 um units) so that ng sits about 0.37 V below vdd and MC1 keeps 20 mV or more of saturation margin. The input devices are 7.5 um / 4 um units, four per device, because a long channel keeps the current change that a drain difference between M1 and M2 causes small.
7. The bias group is made of 1 um / 16 um units. The long units hold the sinks M11 and M12 within 3 % of their share although they sit at 0.6 V while MB sits at 0.41 V, which keeps the supply current at 14.5 uA with 1.2 uA of bias current, and they set rz at 1.6 MOhm or more.

The devices of the revised design are given in the following table, with the first release's sizes where they differ. Every device is made of unit fingers of its group, and the schematic holds one instance per finger.

| Group | Type | Unit w / l (um) | Devices and fingers | First release | Role |
|---|---|---|---|---|---|
| input | nmos | 3.75 / 2.0 | M1, M2, M3, M4: 4 each | 7.5 / 4.0 | the two pairs, 30 um2 of gate each |
| cascode | nmos | 4.0 / 0.5 | MC1 12 | | gain-node cascode of M1 and M4 |
| replica | nmos | 1.75 / 0.5 | MCR 10 | 6 fingers | cascode bias diode from vc to nd |
| bias | nmos | 0.75 / 12.0 | MB 2, M5 5, M6 5, M11 6, M12 6 | 1.0 / 16.0 | bias diode, tails and sinks |
| load | pmos | 0.7 / 2.5 | M7 5, MP 1, M8 6 | 1.4 / 5.0 | mirror input, cascode bias feed, mirror output |
| output | pmos | 2.25 / 0.75 | M9, M10: 6 each | 4.5 / 1.5 | X and Z sources |
| filter_n | nmos | 5 / 10 | MF1 4 | 10 / 10, 2 fingers | vc filter against s1 |
| filter_p | pmos | 5 / 10 | MF2 2 | 10 / 10, 1 finger | ibias filter |
| compensation | cap_cmim | 19 / 19 | CC 4 | 26 / 26, 3 units | 2.17 pF from cg (top plate) to X |

## 2 Headroom and the cascode bias

The first schematic stacked a diode MBC on MB and took the cascode gate from the ibias pin. Its input devices then had VDS(M1) = VGS(MB) + VGS(MBC) - VGS(MC1) + VGS(M1) - 0.6 V, two gate voltages more than it subtracted, so VDS fell by about two threshold shifts from the slow-cold to the fast-hot end. The report run on the schematic of commit 9711273 gives 0.202 V at mos_ss and -40 C and 0.038 V at mos_ff and 125 C, where the PSP model's saturation voltage is 0.152 V.

In this design every voltage of the input stage is referred to the diode node. With VSG7 the gate voltage of the mirror input and VGS1 that of an input device, the drain-source voltages are the following:

- VDS(M2) = VDD - VSG7 - 0.6 V + VGS1
- VDS(M1) = VDS(M2) + VGS(MCR) - VGS(MC1)
- VDS(MC1) = VSG7 - VSG9 - (VGS(MCR) - VGS(MC1))
- VSD(M8) = VSG9

The thresholds cancel in the second and third lines. In the first an NMOS and a PMOS threshold meet, whose shifts with temperature largely cancel and whose shifts between the ss and ff corners go the same way. M8 needs only its own saturation voltage, which VSG9 of the weak-inversion output sources leaves it. In weak inversion VGS(MCR) - VGS(MC1) = n UT ln(0.75), which is -10 mV at 27 C with n = 1.3.

The simulated difference is smaller. Operating points of the schematic, from own decks on the bench of the report with the nets printed to 0.01 mV, put cg 3.8 mV below nd at tt. Over the conditions of the margin table below and mos_sf at -40 C it lies between 5.3 mV below nd (mos_sf, -40 C) and 3.2 mV above it (mos_ff, 125 C, 1.08 V). Own single-device decks of MC1 and MCR at their currents at tt show that MCR needs 4.3 mV more gate voltage than MC1 at equal VDS, and that MC1 needs 8.5 mV more at its own VDS of 0.14 V than at the 0.27 V of MCR.

The hand calculation takes VSG7 and VGS1 from single-device operating points, five load units at 2.09 uA and four input units at 1.25 uA with the gate at 0.6 V and the drain at 0.9 V, and adds the weak-inversion difference of the cascode and its replica. It is compared with the report runs (`python3 -m betony.ddcc.report --corner ss_hot --temp -40` and `--corner ff_cold --temp 125`) at commit 34209e8 in the following table.

| End | VSG7 (V) | VGS1 (V) | n UT ln(0.75) (mV) | VDS(M1) by hand (V) | VDS(M1) simulated (V) | VDSsat of M1 (V) |
|---|---|---|---|---|---|---|
| mos_ss, -40 C, 1.2 V | 0.576 | 0.283 | -7.5 | 0.299 | 0.309 | 0.088 |
| mos_ff, 125 C, 1.2 V | 0.423 | 0.103 | -12.8 | 0.267 | 0.284 | 0.146 |

The hand figures lie 10 mV and 17 mV below the simulation, because the weak-inversion term overstates the difference of the cascode and its replica. Without that term they read 0.307 V and 0.280 V, within 4 mV of the simulation.

The saturation margin, VDS less the PSP saturation voltage, at the corners and crossings is given in the following table, at IX = 0. It was read from the report runs at commit 34209e8, one for each row, with --temp, --vdd and --ibias set as the row names them. The margin of M1 to M4 is the least of the four.

| Condition | M1 to M4 (mV) | MC1 (mV) | M8 (mV) |
|---|---|---|---|
| tt | 181 | 32 | 190 |
| ss_hot | 95 | 34 | 125 |
| ff_cold | 255 | 30 | 206 |
| sf | 222 | 31 | 167 |
| fs | 141 | 33 | 213 |
| mos_ss, -40 C | 221 | 36 | 300 |
| mos_ff, 125 C | 135 | 23 | 31 |
| mos_ff, 125 C, 1.08 V | 19 | 21 | 31 |
| tt, 1.08 V | 64 | 31 | 191 |
| mos_ss, 125 C, 1.08 V | -21 | 33 | 125 |
| tt, 125 C, 1.08 V | -3 | 27 | 79 |
| fs, 125 C, 1.08 V | -42 | 28 | 102 |
| tt, IBIAS 0.8 uA | 194 | 21 | 192 |
| tt, IBIAS 1.2 uA | 168 | 41 | 188 |

Every input device and the cascode are saturated over the whole range at 1.2 V with IX = 0. The X current moves the gain node by up to 91 mV at ss_hot, where the margins absorb it, and by 88 mV at mos_ff and 125 C, where the margins of MC1 and M8 add to only 54 mV. Own operating points at IX = -2 uA and +2 uA, on the bench of the report with a current source on X, put MC1 6.5 mV into the triode region at IX = -2 uA (8.1 mV at 1.08 V) and M8 26 mV at IX = +2 uA there, and rx, taken between 1.9 uA and 2 uA, rises to 3.58 kOhm (design review, findings V1 and V2). At the five corners and at tt and mos_ss with 1.08 V both stay saturated. No row misses there. At 1.08 V and 125 C the input devices lose 3 mV at tt, 21 mV at mos_ss and 42 mV at fs, where VSG7 is large and VGS1 small, and nothing short of a lower VSG7 (larger and noisier loads) would recover it. The noise and bandwidth rows still hold there (Section 5), and the report runs read 68.2 nV/sqrt(Hz) at fs and 67.8 nV/sqrt(Hz) at mos_ss.

## 3 Operating point

The operating point at tt with the Y inputs and Z at 0.6 V and IX = 0 is given in the following table. It was printed by `python3 -m betony.ddcc.report --corner tt --corner ss_hot --corner ff_cold` at commit 34209e8, and the noise column is each device's share of the input-referred noise at 1 MHz from the same .noise run. VGS and VDS are signed, so the PMOS rows are negative.

| Device | Fingers | ID (uA) | VGS (V) | VDS (V) | VDSsat (V) | gm (uS) | gm/ID (1/V) | gds (nS) | Noise (nV/sqrt(Hz)) |
|---|---|---|---|---|---|---|---|---|---|
| M1 | 4 | 1.245 | 0.211 | 0.292 | 0.111 | 34.37 | 27.6 | 1013 | 17.55 |
| M2 | 4 | 1.249 | 0.211 | 0.296 | 0.111 | 34.47 | 27.6 | 1011 | 16.84 |
| M3 | 4 | 1.248 | 0.211 | 0.296 | 0.111 | 34.45 | 27.6 | 1011 | 16.89 |
| M4 | 4 | 1.247 | 0.211 | 0.292 | 0.111 | 34.42 | 27.6 | 1014 | 16.92 |
| MC1 | 12 | 2.492 | 0.270 | 0.143 | 0.111 | 77.13 | 31.0 | 5682 | 5.72 |
| MCR | 6 | 0.410 | 0.267 | 0.267 | 0.110 | 12.84 | 31.3 | 802 | 1.29 |
| MB | 2 | 1.001 | 0.409 | 0.409 | 0.214 | 8.64 | 8.6 | 146 | 2.90 |
| M5 | 5 | 2.495 | 0.409 | 0.389 | 0.214 | 21.56 | 8.6 | 377 | 3.39 |
| M6 | 5 | 2.495 | 0.409 | 0.389 | 0.214 | 21.56 | 8.6 | 377 | 0.74 |
| M11 | 6 | 3.078 | 0.409 | 0.600 | 0.214 | 26.35 | 8.6 | 350 | 1.17 |
| M12 | 6 | 3.078 | 0.409 | 0.600 | 0.214 | 26.35 | 8.6 | 350 | 0.41 |
| M7 | 5 | 2.087 | -0.515 | -0.515 | 0.186 | 20.79 | 10.0 | 60 | 19.62 |
| MP | 1 | 0.412 | -0.515 | -0.249 | 0.186 | 4.08 | 9.9 | 52 | 9.22 |
| M8 | 6 | 2.492 | -0.515 | -0.376 | 0.186 | 24.83 | 10.0 | 112 | 22.92 |
| M9 | 6 | 3.078 | -0.376 | -0.600 | 0.119 | 64.29 | 20.9 | 159 | 2.50 |
| M10 | 6 | 3.078 | -0.376 | -0.600 | 0.119 | 64.29 | 20.9 | 159 | 0.27 |
| MF1 | 2 | 0 | 0.562 | 0 | | | | | 1.10 |
| MF2 | 1 | 0 | -0.791 | 0 | | | | | 0.53 |

The report's totals of 47.1 nV/sqrt(Hz) and 12.15 uA agree with the noise and op benches of the schematic run of Section 4 (47.15 nV/sqrt(Hz) and 12.15 uA). MP has 63 mV of saturation margin at tt and 38 mV or more at every other condition of the margin table of Section 2 but sf, where it has 9 mV to spare. At mos_sf and -40 C it is 8 mV into the triode region, where it carries 0.395 uA against 0.412 uA in a unit of M7 (`python3 -m betony.ddcc.report --corner sf --temp -40` at commit 34209e8, and Section 11). The tracking offset at 0.6 V is -0.21 mV at sf (`python3 -m betony.ddcc.report --track --corner sf` at commit 34209e8) and -0.07 mV at tt (Section 8).

The operating point at the worst crossing, mos_ss at 125 C and 1.08 V, is given in the following table from `python3 -m betony.ddcc.report --corner ss_hot --vdd 1.08` at commit 34209e8. It has the largest noise of all crossings and the only input devices out of saturation.

| Device | Fingers | ID (uA) | VGS (V) | VDS (V) | VDSsat (V) | gm (uS) | gm/ID (1/V) | gds (nS) | Noise (nV/sqrt(Hz)) |
|---|---|---|---|---|---|---|---|---|---|
| M1 | 4 | 1.249 | 0.176 | 0.127 | 0.147 | 25.68 | 20.6 | 2010 | 24.10 |
| M2 | 4 | 1.247 | 0.176 | 0.127 | 0.147 | 25.65 | 20.6 | 2040 | 23.21 |
| M3 | 4 | 1.254 | 0.177 | 0.126 | 0.147 | 25.77 | 20.5 | 2062 | 22.91 |
| M4 | 4 | 1.241 | 0.176 | 0.127 | 0.146 | 25.55 | 20.6 | 2007 | 23.12 |
| MC1 | 12 | 2.490 | 0.208 | 0.175 | 0.142 | 59.47 | 23.9 | 5314 | 10.85 |
| MCR | 6 | 0.414 | 0.209 | 0.209 | 0.142 | 9.96 | 24.1 | 832 | 5.31 |
| MB | 2 | 1.000 | 0.439 | 0.439 | 0.283 | 6.37 | 6.4 | 119 | 4.53 |
| M5 | 5 | 2.496 | 0.439 | 0.424 | 0.283 | 15.91 | 6.4 | 306 | 6.44 |
| M6 | 5 | 2.496 | 0.439 | 0.424 | 0.283 | 15.91 | 6.4 | 305 | 1.85 |
| M11 | 6 | 3.052 | 0.439 | 0.601 | 0.283 | 19.34 | 6.3 | 290 | 2.08 |
| M12 | 6 | 3.052 | 0.439 | 0.600 | 0.283 | 19.34 | 6.3 | 290 | 0.83 |
| M7 | 5 | 2.087 | -0.530 | -0.530 | 0.229 | 17.10 | 8.2 | 50 | 28.32 |
| MP | 1 | 0.414 | -0.530 | -0.321 | 0.229 | 3.38 | 8.2 | 30 | 17.05 |
| M8 | 6 | 2.490 | -0.530 | -0.354 | 0.229 | 20.38 | 8.2 | 130 | 32.86 |
| M9 | 6 | 3.051 | -0.354 | -0.479 | 0.153 | 50.15 | 16.4 | 150 | 4.63 |
| M10 | 6 | 3.051 | -0.354 | -0.480 | 0.153 | 50.15 | 16.4 | 150 | 0.41 |
| MF1 | 2 | 0 | 0.336 | 0 | | | | | 2.96 |
| MF2 | 1 | 0 | -0.641 | 0 | | | | | 1.15 |

The input devices lose gain in the triode region, and their gds doubles, but the total of 67.8 nV/sqrt(Hz) is only 2.1 nV/sqrt(Hz) above that of ss_hot at 1.2 V.

## 4 Figures on the schematic

The figures of every row at the five corners are given in the following table. They come from `signoff sim signoff/ddcc.toml op dc ac noise track rz --schematic` at commit 34209e8, and each value is the worst that its bench printed at that corner. The ac bench prints peaking for 0.5 pF and 2 pF on X at IX of -2, 0 and +2 uA, and the dc bench prints alpha at six currents.

| Row | Limit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| idd (uA) | at most 15 | 12.15 | 12.10 | 12.23 | 12.12 | 12.18 |
| noise_y1 (nV/sqrt(Hz)) | at most 80 | 47.1 | 65.7 | 35.5 | 47.4 | 46.9 |
| noise_x (pA/sqrt(Hz)) | at most 10 | 2.22 | 2.41 | 2.07 | 2.23 | 2.22 |
| alpha, lowest | 0.95 to 1.05 | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 0.9999 |
| bw_x (MHz) | at least 1 | 3.65 | 1.87 | 10.01 | 3.53 | 3.74 |
| peaking (dB) | at most 3 | 0.013 | 0 | 0.160 | 0.010 | 0.012 |
| tracking_corners (mV) | at most 15 | 0.46 | 0.55 | 1.03 | 0.65 | 0.41 |
| rx (kOhm), stretch | at most 2 | 0.11 | 0.23 | 0.07 | 0.11 | 0.11 |
| rz (MOhm), stretch | at least 1 | 1.96 | 2.45 | 1.62 | 1.97 | 1.95 |
| tracking_wide (mV), stretch | at most 15 | 3.36 | 1.05 | 9.14 | 4.03 | 3.22 |
| iz_offset (nA), stretch | at most 20 | 0.03 | 0.18 | 0.16 | 0.10 | 0.01 |

The tracking row over 40 mismatch samples at tt reads 3.51 mV as mean plus 3 sigma in the same run, against 15 mV. The area row and the model rows are measured on the extracted layout (Section 10), and Section 12 describes the model.

Only the tracking row is judged over mismatch. The dc and ac benches were also run over 300 mismatch samples at tt with `signoff sim signoff/ddcc.toml dc --corner tt --schematic --samples 300` (and the same for ac) at commit 34209e8, with the results in the following table.

| Figure | Least | Greatest | Sigma |
|---|---|---|---|
| alpha | 0.9733 | 1.0244 | 0.0074 |
| rx (kOhm) | 0.108 | 0.112 | 0.0007 |
| iz_offset (nA) | 0.30 | 94.0 | 20.5 |
| bw_x (MHz) | 3.40 | 3.94 | 0.10 |
| peaking (dB) | 0 | 0.022 | 0.005 |

The spread of alpha has doubled from the first schematic (sigma 0.0032 over 300 samples at commit 63d96ee), because M9 and M10 now run in weak inversion, where a threshold mismatch gives a larger current mismatch. Three sigma is 2.2 %, inside the 5 % of the row. The Z offset current follows the same mismatch, so the stretch bound of 20 nA holds at the corners but not over mismatch. The bandwidth spreads by only 0.10 MHz (sigma), because at tt the response of the schematic crosses -3 dB where its shelf begins (Section 7).

## 5 Crossings

The crossings of the architecture (Section 2) are the extra corners of `signoff/ddcc_crossings.toml`, run with `make crossings`. The binding figures at each crossing are given in the following table. Each cell holds first the figure of the first schematic (commit 9711273, from `signoff run signoff/ddcc_crossings.toml --only spec` with the benches of commit 52118a6) and then that of this design, from `signoff sim signoff/ddcc_crossings.toml op dc ac noise track rz --schematic` at commit 34209e8. Misses are in bold.

| Row | mos_ss, -40 C | mos_ff, 125 C | mos_ff, 125 C, 1.08 V | tt, 1.08 V | mos_ss, 125 C, 1.08 V | mos_ss, cap bcs | mos_ff, cap wcs | IBIAS 0.8 uA | IBIAS 1.2 uA |
|---|---|---|---|---|---|---|---|---|---|
| idd (uA) | 12.32 / 12.01 | 12.82 / 12.31 | 12.74 / 12.27 | 12.58 / 12.14 | 12.58 / 12.10 | 12.59 / 12.10 | 12.66 / 12.23 | 10.18 / 9.77 | 14.98 / 14.52 |
| noise_y1 (nV/sqrt(Hz)) | 39.4 / 37.1 | **126.9** / 63.0 | **142.4** / 64.0 | 51.1 / 47.5 | **84.4** / 67.8 | 69.8 / 64.2 | 39.1 / 36.1 | 59.2 / 52.2 | 45.9 / 43.5 |
| noise_x (pA/sqrt(Hz)) | 1.92 / 2.09 | 3.31 / 2.42 | 3.54 / 2.42 | 2.05 / 2.22 | 2.23 / 2.42 | 2.25 / 2.40 | 1.94 / 2.10 | 2.04 / 2.12 | 2.13 / 2.32 |
| alpha, lowest | 0.9998 / 0.9999 | 0.9957 / 0.9996 | 0.9923 / 0.9996 | 0.9985 / 0.9999 | 0.9863 / 0.9999 | 0.9988 / 0.9999 | 0.9998 / 0.9999 | 0.9995 / 0.9999 | 0.9998 / 0.9999 |
| bw_x (MHz) | 2.62 / 3.66 | 1.18 / 3.12 | **0.99** / 3.02 | 2.99 / 3.58 | 1.96 / 1.81 | 2.35 / 3.01 | 3.01 / 4.22 | 1.78 / 2.88 | 4.15 / 4.39 |
| tracking_corners (mV) | 1.22 / 0.81 | 8.91 / 1.41 | 9.68 / 1.71 | 0.40 / 0.35 | 2.45 / 1.04 | 0.28 / 0.55 | 0.18 / 1.03 | 0.50 / 0.58 | 0.70 / 0.36 |
| peaking (dB) | 0 / 0 | 0 / 0.003 | 0 / 0 | **3.07** / 0.001 | **3.21** / 0 | 0.54 / 0.054 | 0 / 0 | 0.06 / 0.186 | 0 / 0.004 |

The first schematic also missed the stretch rows rx (5.3, 8.3 and 9.5 kOhm at 125 C) and tracking_wide (29.2 mV at mos_ss and -40 C, 50.8 and 56.0 mV at mos_ff and 125 C). This design meets every row at every crossing, the stretch rows included. The closest are tracking_wide at 11.0 mV at mos_ss and -40 C and rx at 0.52 kOhm at mos_ff, 125 C and 1.08 V. The case of Section 11, mos_sf at -40 C, reads 13.3 mV in the same run.

Every case that missed is kept as a crossing_... row of `signoff/ddcc.toml`, so CI measures it: crossing_noise_y1_ff_hot, crossing_bw_x_ff_hot_low, crossing_noise_y1_ss_hot_low and crossing_peaking_low are binding, and crossing_rx_hot and crossing_tracking_wide are stretch rows. The binding ones are met on the extracted netlist (Section 10) and have left signoff/pending.

## 6 Budgets

### 6.1 Current

The branch currents against the budget of the architecture (Section 3.3) are given in the following table, at tt from the operating point of Section 3.

| Branch | Budget | This design, by hand | Simulated at tt |
|---|---|---|---|
| MB (bias input) | 1 uA | 1 uA | 1.001 uA |
| M5 tail | 2 uA | 2.5 uA | 2.495 uA |
| M6 tail | 2 uA | 2.5 uA | 2.495 uA |
| M9, M11 output branch | 3 uA | 3 uA | 3.078 uA |
| M10, M12 output branch | 3 uA | 3 uA | 3.078 uA |
| Total | 11 uA | 12 uA | 12.15 uA |

MP adds no branch, because its current is part of the tails. The total stays within 0.2 uA over the corners and crossings at 1 uA of bias current, and it scales with the bias current to 14.52 uA at 1.2 uA.

### 6.2 Noise

The input-referred noise at 1 MHz is grouped by contributor in the following table, from the per-device .noise output of the report runs of Sections 2 and 3 at commit 34209e8 (root sum of squares within each group). The budget column is that of the architecture, held at ss_hot.

| Contributor | Budget at ss_hot | tt | ss_hot | mos_ss, 125 C, 1.08 V |
|---|---|---|---|---|
| M1 to M4 | 50 | 34.1 | 45.7 | 46.7 |
| M7, MP, M8 | 35 | 31.5 | 44.9 | 46.6 |
| M9 to M12 | 20 | 2.8 | 5.0 | 5.2 |
| MC1, MCR, MB, M5, M6, MF1, MF2 | none | 7.5 | 13.8 | 14.9 |
| Total | 64 | 47.1 | 65.7 | 67.8 |

MP is booked with the loads, because its current noise enters nd like that of a load unit, although it belongs to the cascode bias. The row limit of 80 nV/sqrt(Hz) is met with 12.2 nV/sqrt(Hz) to spare at the worst crossing. The load share lies 9.9 nV/sqrt(Hz) above the plan's, because at 1.2 V the loads cannot take a larger VSG (Section 2). The bias and cascode share fell from 27.5 to 13.8 nV/sqrt(Hz) at ss_hot against the first schematic, because the stacked diode MBC is gone and vc is filtered against s1. The first figure is that of the report run of commit bde85be.

## 7 Compensation and peaking

The loop is a two-stage amplifier in unity feedback with 2 pF on X. CC feeds the current of X into ng through MC1, so the unity-gain frequency of the loop is gm3/(2 pi CC), and the second pole is set by the capacitance at ng and not by the load. The X current moves M9 between 1.1 uA and 5.1 uA, and the second pole moves with gm9, but it stays well above the unity-gain frequency. The peaking row is met at every corner and crossing with 0.19 dB or less on the schematic (Sections 4 and 5) and 0.48 dB or less after extraction (Section 10).

The closed-loop response is not a single pole. At high frequency vc follows the tail node s1 through MF1, and so VY1/2, and CC couples that into X. This feedforward lifts the response between 1 MHz and 10 MHz. The report of Section 3 puts VX/VY1 at tt 0.58 dB down at 1 MHz and 1.81 dB down at 2 MHz, and then between 2.33 dB and 3.10 dB down from 2.5 MHz to 4 MHz. The response that the ac bench of Section 4 writes stays between 3.05 dB and 3.18 dB down from 4 MHz to 7.2 MHz, so at tt the schematic crosses -3 dB at 3.65 MHz, where the shelf begins. After extraction the shelf lies between 2.70 dB and 2.75 dB down from 4 MHz to 6.3 MHz, and the crossing moves to 7.22 MHz (Section 10). The crossing therefore moves by several MHz with small changes. At ss_hot the report reads 1.46 dB down at 1 MHz and 3.16 dB at 2 MHz, and the crossing lies at 1.87 MHz. The bandwidth row is therefore held with margin by the gain at 1 MHz, which is at most 1.52 dB down at every corner and crossing that the report was run at.

## 8 Tracking

The tracking error at the sweep points of each Y input is given in the following table, in mV, at ff_cold and tt. It was printed by `python3 -m betony.ddcc.report --track --corner ff_cold --corner tt` at commit 34209e8.

| Corner | Swept input | 0.50 V | 0.55 V | 0.60 V | 0.65 V | 0.70 V |
|---|---|---|---|---|---|---|
| ff_cold | Y1 | 0.56 | -0.15 | -0.27 | -0.38 | -0.69 |
| ff_cold | Y2 | -8.30 | -1.03 | -0.27 | -0.68 | -9.14 |
| ff_cold | Y3 | -0.25 | -0.26 | -0.27 | -0.27 | -0.28 |
| tt | Y1 | 0.64 | 0.04 | -0.07 | -0.02 | 0.44 |
| tt | Y2 | -3.34 | -0.46 | -0.07 | -0.37 | -3.36 |
| tt | Y3 | -0.06 | -0.06 | -0.07 | -0.08 | -0.09 |

The offset at 0.6 V is -0.07 mV at tt and -0.27 mV at ff_cold, where cg sits 3.8 mV and 5.1 mV below nd (Section 2). The largest errors lie at the ends of the VY2 sweep, as finding R6 predicted, because only that sweep puts the two pairs at common modes 100 mV apart. There the tails see drain voltages 100 mV apart, and the weak-inversion pairs are near their limit, which magnifies any difference of the tail currents. The 16 um bias units keep that difference small, which holds the error at 9.14 mV at ff_cold.

The tracking rows move one Y input at a time with the other two at 0.6 V, as the track bench does. With VY1 and VY2 at opposite ends of their ranges, 100 mV apart, the tracking fails under mismatch, and at ff_cold X can fall toward ground. A one-off deck that stepped VY1, VY2 and VY3 together over 0.55 V, 0.6 V and 0.65 V, with 2 pF on X and Z at 0.6 V, was run with `signoff sim` over 40 mismatch samples on the extracted netlist at commit 5dad16a and not kept. The mean plus 3 sigma of each sample's worst error read 16.0 mV at tt and 179 mV at ff_cold, against 15 mV, and at ff_cold, with VY1 and VY3 at 0.55 V and VY2 at 0.65 V, one sample settled X at 0.118 V instead of 0.45 V. The read-out holds all three Y inputs at vref, so it never meets this case.

## 9 Hand calculations

One hand calculation for each kind of bench figure is given in the following table. The simulated values are those of the schematic run of Section 4 and the report run of Section 3, all at tt and at commit 34209e8.

| Figure | Hand calculation | Hand | Simulated |
|---|---|---|---|
| idd | 1 uA + 2 x 2.5 uA + 2 x 3 uA from the finger counts, plus gds x (VDS - VGS of MB) for M5, M6, M11 and M12 | 12.12 uA | 12.15 uA |
| alpha | 6/6 fingers of M10 over M9, less the current that X loses into its own output conductance, 1 - rx (gds9 + gds11) = 1 - 110 Ohm x 509 nS with the simulated rx | 0.99994 | 0.99993 to 0.99994 |
| rx | 1 / (gm9 gm3 Rng), with Rng = 1 / (gds8 + gds(MC1) / (1 + gm(MC1) / (gds1 + gds4))) = 1 / (112 nS + 5682 nS / (1 + 77.13 uS / 2027 nS)) = 3.89 MOhm | 116 Ohm | 110 Ohm |
| rz | 1 / (gds10 + gds12) | 1.96 MOhm | 1.96 MOhm |
| bandwidth | unity-gain frequency gm3 / (2 pi CC) = 34.45 uS / (2 pi x 3.05 pF) = 1.80 MHz, which gives a phase of -atan(1 / 1.80) at 1 MHz for a single pole | -29.1 degrees | -20.5 degrees, and -31.3 degrees with MF1 against vss |
| noise_y1 | shot noise of the four input devices, sqrt(2 q ID) / gm each, and 4kT (2/3) n gm of M7, MP and M8 with n = 1.3, referred through gm3 | 44.2 nV/sqrt(Hz) | 47.1 nV/sqrt(Hz) |
| noise_x | shot noise sqrt(2 q ID) of M9 and M10, which run in weak inversion, and 4kT (2/3) n gm of M11 and M12 | 1.65 pA/sqrt(Hz) | 2.22 pA/sqrt(Hz) |
| tracking | offset sigma of sqrt(4 x (3.9 mV / sqrt(120))^2 + (10.0 x 2.2 mV x sqrt(2/42) x 2.492 uA / 34.45 uS)^2) = 0.79 mV, and mean plus 3 sigma with the systematic error of 0.46 mV at the worst sweep point of Section 8 | 2.8 mV | 3.51 mV |

The cascode divides the gds of MC1 by 39 (1 + gm(MC1) / (gds1 + gds4)), so MC1 adds 146 nS to the 112 nS of M8 at ng, and the rx hand figure lies 5 % above the simulation. The phase at 1 MHz is 8.6 degrees less than the single-pole figure because of the feedforward of Section 7. A second report run on a copy of the schematic with MF1's channel tied to vss, which removes it, gives -31.3 degrees. The noise hand figures leave out the induced gate noise and the flicker noise of the model, and the bias and cascode devices, which account for the difference.

The tracking hand figure falls 0.7 mV short of the simulation. The sigma of the 40 samples (0.75 mV) agrees with the hand sigma of 0.79 mV, but the mean of their largest errors over the sweep is 1.26 mV and not the systematic 0.46 mV, because the offset of each sample adds to the error in magnitude.

## 10 Layout

This section gives the layout of the first release at 34209e8. Section 13.1 describes the revised floorplan, and Section 13.4 its figures after extraction.

`python3 -m betony.ddcc.layout design/ddcc.toml -o build/gds/ddcc.gds` (`make ddcc`) draws the DDCC with klayout.db from the sizing file and the primitives of the library, so a changed finger count redraws the schematic and the layout together. Each group of the sizing file becomes one part, and every finger is one unit-finger gate of the group's w and l.

| Part | Primitive | Drawn as |
|---|---|---|
| M1_M2, M3_M4 | `pair`, one dummy finger at each end | the two input pairs, each on its own source (s1, s2), 45.1 um by 8.8 um |
| bias (MB, M5, M6, M11, M12) | `mirror` in 3 rows, MB the diode | 24 fingers of 1 um by 16 um and 6 dummies, 166.7 um by 9.4 um; a mirror longer than 140 um is folded into rows (Primitive library note, Section 2) |
| load (M7, MP, M8) | `mirror`, M7 the diode | 12 fingers of 1.4 um by 5 um |
| output (M9, M10) | `mirror`, no diode | 12 fingers of 4.5 um by 1.5 um |
| MC1, MCR, MF1, MF2 | `mos` | 12, 6, 2 and 1 fingers |
| CC | `cmim_array` | 3 units of 26 um by 26 um, 2028 um2 of MIM |

The floorplan has three bands. The folded bias mirror lies at the bottom, and the other NMOS parts (the two pairs, MC1, MCR and MF1) form one row 2 um above it, all inside one P-tap ring. The PMOS parts (load, output and MF2) form one row inside an N-well ring 2.5 um above the P-tap ring. CC lies over the NMOS rows on Metal5 and the MIM layer, centred on the block. Each net has a Metal4 track above the NMOS rows, on a 0.6 um pitch, with X and Z lowest, under the bottom plate of CC, which six Via4 cuts join to the X track. The top plate reaches the cg track through TopMetal1, a TopVia1 and a Metal5 island 1 um clear of the bottom plate. Every pin joins its net's track through a Metal3 stub; a pin that can reach only the side below the rows joins a second track there, and Metal3 risers at the right edge join the two tracks of such a net. The eight ports are Metal3 pads at the left edge, each on its net's track, labelled on the Metal3 pin layer in the order of `cells/ddcc.spice` (y1, y2, y3, x, z, ibias, vdd, vss).

The block is 176.0 um by 43.7 um, and `signoff run signoff/ddcc.toml` at commit 34209e8 reports ddcc.area_um2 = 7687.7 um2 against the stretch row of 1500 um2, which is missed (listed as miss:ddcc:area_stretch). CC alone takes 2028 um2 of MIM, and the folded bias mirror sets the width of the block.

`signoff run signoff/ddcc.toml` at commit 34209e8 ran DRC and LVS clean, extracted the layout with resistors and capacitors (Magic), and measured every row on the extracted netlist. The schematic figures are those of the schematic run of Section 4, which runs the same benches on `cells/ddcc.spice` of the same tree. The following table gives each binding row at the corner where the extracted netlist is worst, with the schematic's worst at that corner.

| Row | Limit | Worst corner | Schematic | Extracted | Difference |
|---|---|---|---|---|---|
| idd (uA) | at most 15 | ff_cold | 12.234 | 12.237 | +0.003 |
| noise_y1 (nV/sqrt(Hz)) | at most 80 | ss_hot | 65.71 | 65.56 | -0.14 |
| noise_x (pA/sqrt(Hz)) | at most 10 | ss_hot | 2.410 | 2.456 | +0.047 |
| alpha, lowest | 0.95 to 1.05 | ss_hot | 0.99990 | 0.99989 | -0.00001 |
| bw_x (MHz) | at least 1 | ss_hot | 1.873 | 2.053 | +0.180 |
| tracking (mV), 3 sigma of 40 samples | at most 15 | tt | 3.509 | 2.806 | -0.703 |
| tracking_corners (mV) | at most 15 | ff_cold | 1.033 | 1.039 | +0.006 |
| peaking (dB) | at most 3 | ff_cold | 0.160 | 0.257 | +0.098 |
| crossing_noise_y1_ff_hot (nV/sqrt(Hz)) | at most 80 | mos_ff, 125 C, 1.08 V | 64.01 | 63.95 | -0.06 |
| crossing_bw_x_ff_hot_low (MHz) | at least 1 | mos_ff, 125 C, 1.08 V | 3.022 | 4.056 | +1.033 |
| crossing_noise_y1_ss_hot_low (nV/sqrt(Hz)) | at most 80 | mos_ss, 125 C, 1.08 V | 67.82 | 67.63 | -0.19 |
| crossing_peaking_low (dB) | at most 3 | tt, 1.08 V | 0.001 | 0.022 | +0.022 |

Every binding row is met after extraction, and the run ended SIGNOFF PASS, with the area stretch row missed. The other stretch rows read rx 0.256 kOhm (0.228 on the schematic), rz 1.613 MOhm (1.615), tracking_wide 9.08 mV (9.14), iz_offset 0.20 nA (0.18), crossing_rx_hot 0.552 kOhm (0.523), crossing_tracking_wide 10.94 mV (11.00) and crossing_tracking_wide_sf_cold 13.24 mV (13.32).

The crossings of the architecture (Section 2) were run on the extracted netlist as well, with `signoff run signoff/ddcc_crossings.toml --only spec` at commit 34209e8, which adds the nine crossing corners of Section 5 to the five. Every binding row holds at all 14 corners. The worst figures are idd 14.52 uA at 1.2 uA of bias current, noise_y1 67.63 nV/sqrt(Hz), noise_x 2.47 pA/sqrt(Hz) and bw_x 1.97 MHz at mos_ss, 125 C and 1.08 V, alpha 0.9996 at mos_ff and 125 C, tracking_corners 1.70 mV at mos_ff, 125 C and 1.08 V, and peaking 0.48 dB at 0.8 uA of bias current. The stretch rows read rx 0.552 kOhm at mos_ff, 125 C and 1.08 V and tracking_wide 10.94 mV at mos_ss and -40 C, both met. No crossing case misses, so no crossing row is added.

The bandwidth rows move most, and upwards. The response lies on the shelf of Section 7 near -3 dB. In the response that the ac bench writes at mos_ff, 125 C and 1.08 V, the schematic reads -3.07 dB and the extracted netlist -2.72 dB at 3.16 MHz, and -11.7 dB and -13.1 dB at 10 MHz. A change of 0.35 dB near the shelf moves the crossing from 3.02 MHz to 4.06 MHz. At tt the shelf lies 0.05 dB to 0.18 dB below -3 dB on the schematic and 0.25 dB to 0.30 dB above it after extraction, which moves the crossing from 3.65 MHz to 7.22 MHz. Peaking stays under 0.3 dB at the five corners. The tracking row over 40 samples falls by 0.70 mV. The extracted netlist names and orders its devices differently, which likely gives each device other mismatch draws from the same seed, while the corner figure tracking_corners moves by 6 uV.

The five planted faults of `signoff/ddcc.toml` are caught in the same run. m10_half_width (M10 at 3 fingers in the sizing file) reads alpha 0.49998 at ss_hot, while `signoff run signoff/ddcc.toml --only lvs,drc` on the patched and rebuilt copy passed both. x_z_short (a Metal4 bar from the X track to the Z track) fails LVS with X and Z shorted. diffusion_space_cut (the upper NMOS parts moved left until two Activ areas stand 5 nm under Act.b) fails the kit's DRC on Act.b. model_alpha_high reads 20.0 % on spec:model_alpha (Section 12), and noise_term_dropped makes `make check-noise` print FAIL eq3_load.

## 11 Tracking at mos_sf and -40 C

A review of the extracted DDCC ran the track bench at mos_sf and -40 C, a point between the corners that no configuration held. `signoff sim signoff/ddcc.toml track --samples 0 --corner sf --at temp=-40` read err_wide_mv = 32.5 mV (32.8 mV on the schematic, 23.5 mV at 1.08 V) against the 15 mV bound of the tracking_wide stretch row. The worst point was the end of the VY2 sweep at 0.7 V, where X read 32.5 mV low, and the other ends read at most 13.8 mV. The same bench at mos_sf and 125 C and at mos_fs at -40 C and 125 C read at most 10.1 mV.

Two effects add at that point. Operating points of the schematic at the ends of the sweep, from own decks run on the kit's models, showed them as follows.

- Slow NMOS at -40 C raise VGS(MCR) to 0.395 V, so MP, which feeds MCR from the mirror gate, has 106 mV across it against a saturation voltage of 156 mV. It carries 0.364 uA against 0.415 uA in a unit of M7, so the cg side of the mirror runs about 40 nA above the nd side. At the centre of the sweep this gives only an offset of 1.45 mV.
- The input pairs run in weak inversion (gm/ID of 35 /V at -40 C), and 100 mV of input difference leaves each off device about 13 nA. At VY2 = 0.7 V the tail node s1 rises by 70 mV, so M5 carries 8 nA per unit more than M6 and M3 keeps 4 nA against 13 nA in M1. The mirror imbalance has to come out of that current, and X moves about 31 mV to find it.

With MP replaced by an ideal fifth of the current of M7 the schematic read 7.3 mV, with ideal tails 12.2 mV, and with both 2.2 mV. Cold steers the pairs hard, and mos_sf puts MP into the triode region, so the miss needs both.

The changes tried are given in the following table. The screening runs used the track bench on the schematic only, and attempts 1 and 2 ran `signoff run signoff/ddcc.toml --only spec` and `signoff/ddcc_crossings.toml --only spec` on the extracted layout. All of them ran in a separate working tree of commit 460fb14 with the sizing file changed, and their scripts were not kept.

| Run | Change | sf, -40 C (mV) | Cost |
|---|---|---|---|
| screening | MCR of 2, 4 or 8 fingers | 21.8, 17.4, 15.7 | cg falls further below nd, and err_mv at mos_ff, 125 C and 1.08 V reads 8, 19 and 34 mV |
| screening | load units 8, 9 or 10 um long | 16.9, 15.0, 13.7 | err_mv at mos_ff, 125 C and 1.08 V reads 11, 20 and 35 mV, on top of the headroom miss at low supply |
| screening | M5 and M6 of 7 units | 19.6 | 1 uA more supply current |
| attempt 1 | MCR of 4 fingers | 17.3 (extracted) | tracking_corners reads 23.4 mV at mos_ss, 125 C and 1.08 V, a binding row missed |
| attempt 2 | MCR of 6 and MC1 of 12 fingers | 13.2 (extracted) | none, see below |

Scaling MC1 and MCR together keeps their current-density ratio while both move deeper into weak inversion, and cg then sits within 5.3 mV of nd (Section 2). VGS(MCR) falls by 43 mV at mos_sf and -40 C, where MP is then 8 mV short of its saturation voltage and carries 0.395 uA against 0.412 uA in a unit of M7. At mos_sf and 27 C MP has 9 mV to spare (`python3 -m betony.ddcc.report --corner sf` at commit 2cb1c55, where it read 44 mV short before). The design takes attempt 2.

The worst figure of each row that moved is given in the following table, before the change (attempt runs on the sizing of commit 460fb14) and after it (`signoff run signoff/ddcc.toml` and `make crossings` at commit 2cb1c55). The five corners and the crossings are taken together.

| Row | Limit | Before | After | Where, after |
|---|---|---|---|---|
| noise_y1 (nV/sqrt(Hz)) | at most 80 | 68.06 | 67.63 | mos_ss, 125 C, 1.08 V |
| bw_x (MHz) | at least 1 | 2.137 | 1.968 | mos_ss, 125 C, 1.08 V |
| crossing_bw_x_ff_hot_low (MHz) | at least 1 | 5.904 | 4.056 | mos_ff, 125 C, 1.08 V |
| tracking (mV), 3 sigma of 40 samples | at most 15 | 3.48 | 2.81 | tt |
| tracking_corners (mV) | at most 15 | 1.96 | 1.70 | mos_ff, 125 C, 1.08 V |
| peaking (dB) | at most 3 | 0.277 | 0.481 | tt, 0.8 uA of bias current |
| tracking_wide (mV), stretch | at most 15 | 13.53 | 10.94 | mos_ss, -40 C |
| crossing_tracking_wide_sf_cold (mV), stretch | at most 15 | 32.52 | 13.24 | mos_sf, -40 C |
| area (um2), stretch | at most 1500 | 7819.8 | 7687.7 | 176.0 um by 43.7 um |

The supply current, alpha, rz and the X noise moved by under 1 %, and rx by under 2 %. The case is kept as the stretch row crossing_tracking_wide_sf_cold in `signoff/ddcc.toml`, at mos_sf and -40 C with 1.2 V and 1.08 V, which CI runs. What remains of the 13.2 mV comes mostly from the tails' output conductance, which a cascode on the tails or longer bias units would reduce.

## 12 Behavioural model

`models/ddcc.va` describes the DDCC for system simulation in place of its transistors. `make model` compiles it with OpenVAF into `build/osdi/ddcc.osdi`. An instance takes the ports of `cells/ddcc.spice` in the same order, with a model card of kind ddcc_va, and a deck includes the card of its corner, `models/ddcc_CORNER.inc`, one for each of tt, ss_hot, ff_cold, sf and fs. Every card defines the model ddcc_model.

### 12.1 Form

The model keeps the loop of the transistor circuit, so that the load on X moves its response as it moves the circuit's. An input stage of transconductance gm_in drives a compensation node (c_comp, g_comp) with the error between the input sum and X. The output device's gate follows that node through one pole (pole_gate), and an output stage of transconductance gm_out drives X, where c_out and g_out stand for X's own capacitance and conductance. The X voltage is fed back into the compensation node through c_fb, which stands for CC feeding the X current into ng through MC1. With s the Laplace variable, IX and IZ flowing into their pins, vn a white noise voltage in series with Y1 and in a white noise current from X to vss, the model obeys the following equations.

- VT = beta1 (VY1 + vn) - beta2 VY2 + beta3 VY3 + vx_offset, and VC = (VY1 + vn + VY2)/2
- F = ff_gain (s / wf) / (1 + s / wf), with wf = 2 pi ff_pole
- (s c_comp + g_comp) U = gm_in (VT - VX + F VC) - s c_fb VX
- G (1 + s / (2 pi pole_gate)) = U
- IX = g_out (VX - VT) + s c_out VX - gm_out G
- IZ = iz_short + VZ / rz - alpha gm_out G
- I(ibias) = (V(ibias) - bias_offset) / bias_resistance, and the supply draws supply_gain times that current from vdd to vss

The term F VC is the feedforward of Section 7. The tail node s1 follows the common mode of the first pair, and MF1 couples it into the cascode gate vc above the pole that MF1 forms with the replica MCR, so the loop sees it as a second input. It gives VX/VY1 its zero and its shelf, which no set of real poles follows within 1 dB (design review, finding L4). g_out is held against VT rather than vss, so that X sits on VT with no current and the betas alone set the DC transfer. g_comp is placed so that 1/(g_out + gm_out gm_in / g_comp) equals the fitted rx.

A change of load on X is a current s (CX - 2 pF) VX drawn from X, so the response with any load follows from two responses with 2 pF: H(CX) = H(2 pF) / (1 + s (CX - 2 pF) ZX(2 pF)), with ZX = VX/IX. This holds for the transistors and the model alike, and on the vectors of the model bench it gave the 0.5 pF and 5 pF responses within 1e-8 dB. A model whose VX/VY1 and VX/IX both follow the transistors at 2 pF therefore follows them at other loads, and the fit takes VX/IX from the same 2 pF run.

### 12.2 Fit

`make model-fit` runs the model bench at the five sign-off corners on the extracted netlist (`signoff sim signoff/ddcc.toml model --corner tt,ss_hot,ff_cold,sf,fs`), copies the vectors of each 2 pF run into `tests/fixtures/model/CORNER`, and writes each card from that copy with `python3 -m betony.views.model_fit`. The fit reads only the transistor side of the vectors, all with 2 pF on X. It takes the betas, rx and rz from the slopes at the centre of the sweeps, alpha as the midrange of the eight point values of IZ/IX, and the eight loop parameters by least squares on the complex log ratio of three responses up to 10 MHz: VX/VY1 (weight 3), VX/IX and IZ/IX (weight 1 each). c_comp is fixed at 1 pF, because the compensation node's voltage has no scale of its own. The card's alpha is the measured one over (1 - g_out rx), because Z copies the output stage and not the share of IX that g_out takes. The Y1 noise that reaches Z is subtracted from the X noise of the transistors, as the model's own responses give it.

The cards that `make model-fit` wrote at commit 4e6bd52 are given in the following table (the betas, iz_short, the bias pin and the supply are left out).

| Parameter | Unit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| gm_in | uS | 34.57 | 24.04 | 46.54 | 33.83 | 32.42 |
| g_comp | uS | 0.3704 | 0.3853 | 0.4099 | 0.3798 | 0.3636 |
| c_fb | pF | 2.770 | 2.894 | 2.545 | 2.722 | 2.585 |
| pole_gate | MHz | 7.895 | 6.395 | 10.07 | 7.975 | 7.835 |
| gm_out | uS | 77.72 | 62.62 | 92.21 | 78.71 | 84.02 |
| g_out | uS | 4.917 | 2.416 | 6.545 | 4.909 | 5.118 |
| c_out | pF | 1.296 | 1.379 | 1.254 | 1.297 | 1.298 |
| ff_gain | | 3.988 | 5.066 | 3.182 | 4.042 | 3.922 |
| ff_pole | MHz | 15.45 | 12.77 | 19.92 | 15.74 | 15.17 |
| alpha | | 1.0006 | 1.0014 | 1.0006 | 1.0006 | 1.0006 |
| rz | MOhm | 1.961 | 2.443 | 1.613 | 1.970 | 1.951 |
| vx_offset | mV | -0.115 | 0.357 | -0.672 | -0.181 | -0.152 |
| noise_y1 | nV/sqrt(Hz) | 47.13 | 65.56 | 35.55 | 47.42 | 46.87 |
| noise_x | pA/sqrt(Hz) | 2.108 | 2.207 | 1.992 | 2.109 | 2.109 |

Each loop parameter was compared once with the circuit at tt, as given in the following table. The circuit figures are those of Sections 3 and 9.

| Figure | From the tt card | Circuit | Difference |
|---|---|---|---|
| gm_in | 34.57 uS | gm of one input device, which the two pairs add to the gain node through cg and the mirror (gm3, Section 9) | 34.45 uS, +0.3 % |
| c_fb | 2.770 pF | CC, three MIM units | 3.05 pF, -9 % |
| gm_out | 77.72 uS | gm9 (Section 3) | 64.29 uS, +21 % |
| closed-loop pole gm_in / (2 pi c_fb) | 1.99 MHz | gm3 / (2 pi CC) (Section 9) | 1.80 MHz, +11 % |
| output inductance c_comp / (gm_out gm_in) | 0.372 mH | VX/IX of the transistors less the 2 pF, over 2 pi f, between 0.3 MHz and 1 MHz | 0.377 mH to 0.340 mH |

### 12.3 Bench and rows

The model bench `benches/ddcc/model.sp` drives the extracted netlist and the model alike in one deck. The Y sources are shared, the model's X current follows the netlist's through a current-controlled current source, and its Z voltage follows through a voltage-controlled voltage source. Beyond the sweeps it writes VX/VY1, VX/VY2 and VX/VY3, and IZ/IX with VX/IX. Because the card follows the corner, `signoff/ddcc.toml` runs the deck through `python3 -m betony.views.model_bench`, which reads the corner from the run, adds the card `models/ddcc_CORNER.inc`, sets the load on X (cx, 2 pF) and the bias current (ibias, 1 uA) unless the run sets them, runs ngspice and prints the errors. A corner without a card fails the bench. model.response_db is the largest magnitude difference of VX/VY1 between model and transistors from 1 kHz to 10 MHz.

The rows of the model are given in the following table with their worst figures in `signoff run signoff/ddcc.toml` on the tree of commit 4e6bd52, which read SIGNOFF PASS. model_alpha and model_bw are the specification's rows at tt. model_response is an own binding row, and the others are own stretch rows. The five corners are named in each own row because the crossing corners have no card.

| Row | Figure | Limit | Where | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|---|
| model_alpha, model_alpha_corners | alpha_error_pct | at most 10 % | 2 pF | 0.0003 | 0.0014 | 0.0005 | 0.0003 | 0.0004 |
| model_bw, model_bw_corners | bw_error_pct | at most 10 % | 2 pF | 0.79 | 3.62 | 0.41 | 0.14 | 1.31 |
| model_rx | rx_error_pct | at most 10 % | 2 pF | 0.0004 | 0.0001 | 0.0001 | 0.0001 | 0.0003 |
| model_rz | rz_error_pct | at most 10 % | 2 pF | 0.00001 | 0.00002 | 0.00002 | 0.00002 | 0.00001 |
| model_noise | noise_error_pct, worst of Y1 and X | at most 10 % | 2 pF | 0.54 | 0.94 | 0.34 | 0.54 | 0.53 |
| model_response | response_db | at most 1 dB | 2 pF | 0.29 | 0.55 | 0.18 | 0.29 | 0.29 |
| model_bw_load | bw_error_pct | at most 10 % | tt, 0.5 pF and 5 pF | 2.08 and 5.19 | | | | |

Only the 2 pF runs were fitted. The model was also run at 0.5 pF and 5 pF at every corner with `signoff sim signoff/ddcc.toml model --corner tt,ss_hot,ff_cold,sf,fs --at cx=0.5p,2p,5p` on the same tree, and the following table gives the bandwidth of VX/VY1 (transistors / model, with the error) and model.response_db in each case.

| Corner | 0.5 pF | 2 pF (fitted) | 5 pF |
|---|---|---|---|
| tt | 2.75 / 2.81 MHz (2.1 %), 1.56 dB | 7.22 / 7.28 MHz (0.8 %), 0.29 dB | 5.50 / 5.21 MHz (5.2 %), 0.64 dB |
| ss_hot | 1.68 / 1.76 MHz (4.9 %), 2.02 dB | 2.05 / 2.13 MHz (3.6 %), 0.55 dB | 3.86 / 3.37 MHz (12.7 %), 0.72 dB |
| ff_cold | 4.52 / 4.53 MHz (0.3 %), 0.77 dB | 9.52 / 9.49 MHz (0.4 %), 0.18 dB | 6.89 / 6.67 MHz (3.2 %), 0.57 dB |
| sf | 2.72 / 2.78 MHz (2.1 %), 1.55 dB | 6.96 / 6.97 MHz (0.1 %), 0.29 dB | 5.43 / 5.14 MHz (5.4 %), 0.63 dB |
| fs | 2.78 / 2.84 MHz (2.1 %), 1.55 dB | 7.40 / 7.49 MHz (1.3 %), 0.29 dB | 5.56 / 5.29 MHz (4.9 %), 0.64 dB |

The transistors' bandwidth moves from 2.75 MHz to 7.22 MHz and back to 5.50 MHz at tt as the load grows, because the shelf of VX/VY1 lies 4.7 dB down with 0.5 pF and 2.8 dB down with 2 pF, and 5 pF brings the X pole down onto the shelf. The model follows each move within 5.4 % at four corners. At ss_hot with 5 pF it reads 12.7 % low, and no row holds that case. At 0.5 pF the response differs by up to 2.0 dB, and no row holds it either.

The other responses of the bench at 2 pF are given in the following table, as the largest difference in dB from 1 kHz to 10 MHz, printed by `python3 -m betony.views.model_check --table` on the 2 pF runs of the same command.

| Response | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|
| VX/VY1 | 0.29 | 0.55 | 0.18 | 0.29 | 0.29 |
| IZ/IX | 0.45 | 0.50 | 0.36 | 0.45 | 0.45 |
| VX/IX | 0.35 | 0.97 | 0.23 | 0.34 | 0.34 |
| VX/VY2 | 9.21 | 9.61 | 7.25 | 9.12 | 9.35 |
| VX/VY3 | 4.63 | 7.58 | 2.28 | 4.56 | 4.70 |

VX/VY2 and VX/VY3 are not held. The feedforward is fitted through VX/VY1 alone, and the model gives VY3 no feedforward and VY2 the same one as VY1, as the circuit's topology does. In the circuit VY3 drives its pair's tail s2, which has no filter capacitor, and the response of VY3 falls to -5 dB at 7 MHz against -2.9 dB for VY1. A fit that also took VX/VY2 and VX/VY3 (weights 3, 1, 1, 1, 1) held them to 4.4 dB and 3.5 dB at tt, and VX/VY1 moved to 0.63 dB with its bandwidth 4.0 % off. A form with the mirror pole and the tail pole of the first pair in place of the feedforward (Section 12.4) was also fitted on all five responses, and it held none of them better. A system simulation that drives Y2 or Y3 above 1 MHz must use the transistors, and the miss is listed as miss:ddcc:model_y2_y3.

### 12.4 Forms tried

The forms fitted to the 2 pF vectors of tt are given in the following table, with the bandwidth error at 0.5 pF and 5 pF, which were not fitted. The fits used a one-off script that was not kept, on the vectors of the model bench of this section at commit 34209e8.

| Form | Fitted on | VX/VY1 at 2 pF | Bandwidth at 0.5 pF and 5 pF |
|---|---|---|---|
| the earlier card: X as an ideal source behind rx, with a pole and zero, a second pole and a complex pair | VX/VY1 | 0.3 % bandwidth error | 163 % and 31.6 % |
| compensation node and output stage, no feedforward, no gate pole | VX/VY1, VX/IX, IZ/IX | 2.5 dB | 97 % and 5.5 % |
| linearised circuit with nodes cg, ng, nd, vc and X | VX/VY1, IZ/IX | 0.13 dB | 1.3 % and 7.8 % |
| compensation node, gate pole, feedforward capacitor into X | VX/VY1, VX/IX | 2.0 dB | 20 % and 6.8 % |
| this form | VX/VY1, VX/IX, IZ/IX | 0.29 dB | 2.1 % and 5.2 % |
| this loop with a mirror pole and a tail pole in place of the feedforward: pair 1 turns single-ended above the tail pole, and half of each pair's current reaches ng through the mirror | all five responses | 0.98 dB, with VX/VY2 6.3 dB, VX/VY3 2.0 dB and VX/IX 4.5 dB | 10.8 % and 0.3 % |

A feedforward capacitor straight into X, as the finding proposed, was pushed to its lower bound by every fit, because the circuit's feedforward enters the loop through the cascode and its pole (MF1 against MCR) and not through CC alone.

### 12.5 Checks and faults

`tests/test_model.py` holds the following comparisons.

- The bandwidth of the tt card's VX/VY1, from the fit's equations on a fine grid, against ac.bw_x_mhz of the ac bench, and the card's noise against noise.vn_y1_nv and noise.in_x_pa of the noise bench, within 2 % (`tests/fixtures/model/benches.toml`).
- The Verilog-A model in ngspice against the fit's equations with the tt card at 0.5 pF, 2 pF and 5 pF, for VX/VY1, VX/IX and IZ/IX within 0.001 dB, a second simulation of the figures the fit predicts.
- A synthetic bench output from known loop values, refitted within 0.01 dB.
- The bench with the model on both sides, where a card changed by 10 % reads 10 % on its own figure.
- model.response_db on hand-made pairs: a known difference, a case just either side of 1 dB, the worst point in both orders, a point outside the band, and responses of unequal length, without the band or with a zero, which must fail.

The planted fault model_alpha_high sets alpha of the tt card 20 % above its fit, and the sign-off run of this section reads spec:model_alpha failed on its copy.

The model is linear. It is fitted and held at IX = 0, and its dynamics do not follow IX. A copy of the model bench with the DC value of ix at +2 uA, run with `signoff sim` on the extracted netlist at the five corners at commit 5dad16a and not kept, read bw_error_pct of 51.0 % at tt, 29.3 % at ss_hot, 57.6 % at ff_cold, 50.5 % at sf and 51.6 % at fs, so at IX = +2 uA the model's VX/VY1 bandwidth misses the transistors' by more than 10 % at every corner. The bw_x row and the model rows hold the bandwidth with 2 pF on X at the quiescent point, where the model matches. The model does not clip at the supplies, its supply current does not carry IX, and it holds no flicker noise, mismatch or temperature of its own. The crossing corners have no card.

## 13 Area revision

The specification's stretch row holds the DDCC to 1500 um2. The first release was 176.0 um by 43.7 um, 7,687.7 um2 (Section 10), long and thin, because its bias mirror of 24 units 16 um long stood in 3 rows 166.7 um wide. The revision keeps the topology and the currents and changes sizes, the compensation capacitor and the floorplan. It was made in three attempts, and the third, at 4,361.3 um2 and 84.3 um by 51.8 um, is the design.

### 13.1 Floorplan

`betony/ddcc/layout.py` now packs the parts of each band into rows no longer than a row length, the longest part first, and folds a mirror into the fewest rows, one or an odd number, whose fingers and end dummies fit that length. An even fold would leave devices off the mirror's axis (Primitive library note, Section 2). The generator tries row lengths from 60 um to 180 um in 10 um steps and keeps the least outline whose longer side is at most twice the shorter and whose wiring fits. CC is drawn in the fewest rows of units that fit the row length. With the NMOS band taller than before, a substrate tie bar runs across the P-tap ring between the folded mirror and the other NMOS rows, which keeps every N+ diffusion within 8.8 um of a tie in the design (10.9 um and 11.2 um in attempts 1 and 2) against the 20 um of LU.b (`make check-layout-rules`). Without the bar, attempt 1 read 20.7 um. The first release's sizing in this floorplan draws 110.1 um by 69.9 um, 7,696.5 um2, so the floorplan alone saves nothing, and the area has to come from the sizes.

### 13.2 Levers

The area of the first release is given by part in the following table, from the parts' drawn outlines.

| Part | Gate or MIM area (um2) | Drawn part (um2) | What holds it |
|---|---|---|---|
| CC, 3 units of 26 um | 2,028 | 2,187 | peaking at 1 dB, over the NMOS rows |
| bias mirror, 24 units of 1/16 um and 6 dummies | 384 | 1,560 | tails' and sinks' output conductance |
| input pairs, 16 fingers of 7.5/4 um | 480 | 796 | tracking and noise |
| MF1 and MF2, 10/10 um | 300 | 343 | bias noise at 1 MHz |
| loads, 12 fingers of 1.4/5 um | 84 | 181 | noise and tracking |
| outputs, 12 fingers of 4.5/1.5 um | 81 | 153 | ng's load, rz |
| MC1 and MCR | 29 | 62 | the cascode bias |

Compensation. CC sets the loop's unity-gain frequency gm3/(2 pi CC), and a smaller CC raises the bandwidth, so the bound is peaking at 1 dB. The compensation stays on X, a current buffer into cg. A grounded capacitor at ng alone would leave X's own pole near 40 kHz with 2 pF on X, two integrators in the loop, and no attempt with the compensation off X was drawn. By hand the loop has two poles, gm3/CC and gm9 CC/(Cng (CC + CL)) with CL = 2 pF, which puts the second 8 times above the first in the first release (Cng = 428 fF, mostly the gates of M9 and M10, from the operating point at tt) and gives 83 degrees of phase margin. This model leaves out the feedforward of Section 7 and the pole at cg, and it does not predict the peaking that the runs read. CC was therefore set from a sweep of the ac bench on the schematic (`signoff sim signoff/ddcc.toml ac --schematic --samples 0`, and with `--corner tt --at ibias=0.8u`, on the sizing of 0eefd8d with the compensation and output groups changed as the table names). MIM gives 1.5 fF/um2 (3.05 pF for 2,028 um2 in the first release).

| Output sources | CC | CC (pF) | Peaking at ff_cold (dB) | Peaking at tt, 0.8 uA (dB) | bw_x at ss_hot (MHz) |
|---|---|---|---|---|---|
| 4.5/1.5 um | 4 of 23 um | 3.18 | 0.102 | 0.093 | 1.73 |
| 4.5/1.5 um | 4 of 21 um | 2.65 | 0.453 | 0.738 | 2.53 |
| 4.5/1.5 um | 2 of 26 um | 2.03 | 2.176 | not run | 5.36 |
| 2.25/0.75 um | 4 of 21 um | 2.65 | 0.139 | 0.099 | 1.95 |
| 2.25/0.75 um | 4 of 19 um | 2.17 | 0.355 | 0.399 | 2.66 |
| 2.25/0.75 um | 4 of 17.5 um | 1.84 | 0.588 | 0.923 | 3.54 |
| 2.25/0.75 um | 4 of 16 um | 1.54 | 1.198 | 1.996 | 5.12 |

The peaking does follow the load of ng. Output sources at a quarter of the gate area and the same W/L keep gm9 in weak inversion (64.6 uS against 64.3 uS) and cut Cng from 428 fF to 101 fF, and with them 2.17 pF peaks less than 2.65 pF did before. The extracted blocks peak 0.1 dB to 0.3 dB more than their schematics (Section 10), so CC is taken as four units of 19 um, 1,444 um2. The shorter output devices lower rz at ff_cold from 1.62 MOhm to 1.35 MOhm on the schematic, against the stretch bound of 1 MOhm.

Bias units. The tails' and sinks' output conductance sets the tracking of the wide sweep at mos_sf and -40 C (Section 11), the stretch row closest to its bound. The track bench on the schematic (`signoff sim signoff/ddcc.toml track rz --schematic --samples 0`, on the sizing of 0eefd8d with the output sources and CC above) reads 13.59 mV there with units of 1/16 um, 14.38 mV with 0.75/12 um and 15.36 mV with 0.5/8 um, against 15 mV, and rz at ff_cold 1.35, 1.31 and 1.27 MOhm. Units of 0.75/12 um are the shortest that hold the row. In 7 rows of 4 units and 2 dummies they fold to 76.1 um by 16.6 um.

Loads and input devices. The noise of Section 9 depends on the drain currents and gm/ID, which are kept, so gates of a quarter of the area at the same W/L leave it unchanged by hand and double the threshold term of the tracking sigma. Smaller loads and input devices raise the tracking of the wide sweep at mos_sf and -40 C by about 1 mV each on the schematic (15.28 mV with units of 0.75/12 um and loads of 0.7/2.5 um, 15.39 mV with input devices of 3.75/2 um as well). MCR of 10 fingers instead of 6 lowers VGS(MCR) there and gives MP more of its saturation voltage, which brings the first case to 14.22 mV; MCR of 14 fingers lowers cg further below nd and moves crossing_tracking_wide at mos_ss and -40 C to 17.8 mV. These screening runs used the same command as the bias units.

Filters. MF1 and MF2 keep their gate area, drawn as narrower fingers (MF2 as two of 5/10 um, MF1 as four), which fit the rows of the packed floorplan.

### 13.3 Attempts by hand

Each attempt changed design/ddcc.toml, and `make` redrew its schematic and layout. The hand figures were worked out after the screening of Section 13.2 and before the sign-off runs, and they are given in the following table at tt. The noise is that of Section 9, which depends on the currents and gm/ID alone. The bandwidth is the unity-gain frequency gm3/(2 pi CC) and the phase margin that of the two-pole model of Section 13.2, with gm3, gm9 and Cng from the operating point of each schematic at tt. The tracking is the sigma of Section 9 with the gate areas of the attempt (mean plus 3 sigma with the systematic 0.46 mV), and Cx is CC with the gate capacitance of M3 added.

| Attempt | Change | Transistor gate area (um2) | MIM (um2) | Drawn parts without CC (um2) | noise_y1 (nV/sqrt(Hz)) | gm3/(2 pi CC) (MHz) | Phase margin (degrees) | Tracking sigma, 3 sigma (mV) | Cx (pF) |
|---|---|---|---|---|---|---|---|---|---|
| first release | | 1,358 | 2,028 | 3,234 | 44.2 | 1.80 | 83 | 0.79, 2.8 | 3.36 |
| 1 | output sources 2.25/0.75 um, CC of 4 units of 19 um | 1,298 | 1,444 | 3,137 | 44.2 | 2.53 | 87 | 0.79, 2.8 | 2.48 |
| 2 | attempt 1, bias units 0.75/12 um, loads 0.7/2.5 um, MCR of 10 fingers, MF2 as 2 of 5/10 um | 1,072 | 1,444 | 2,625 | 44.2 | 2.52 | 87 | 1.00, 3.5 | 2.47 |
| 3 | attempt 2, input devices 3.75/2 um, MF1 as 4 of 5/10 um | 712 | 1,444 | 2,094 | 44.2 | 2.48 | 87 | 1.59, 5.2 | 2.24 |

The two-pole model predicts no peaking for any attempt, and the runs read up to 0.68 dB, so the peaking rests on the sweep of Section 13.2 and not on this figure. The hand noise leaves out flicker noise, which rises as the gate area falls. The extracted attempts read 45.9, 46.6 and 47.2 nV/sqrt(Hz) at tt against 47.1 nV/sqrt(Hz) for the first release, and the hand Cx lies 3 % to 5 % below the bench's figures at tt (Section 13.4).

### 13.4 Runs

Each attempt ran `make`, `make model-fit`, `signoff run signoff/ddcc.toml` and `signoff run signoff/ddcc_crossings.toml --only spec` (the DDCC's part of `make crossings`) in a working tree of its commit. The model cards were refitted in each tree and not committed there, and the patch of the fault model_alpha_high, which edits the tt card, was made again for each card. The capacitance inside X comes from a new bench, `benches/ddcc/cx.sp`: 159 kOhm from X to 0.6 V, Y1 driven, Y2, Y3 and Z at 0.6 V, and IZ/IX at 200 kHz. IZ/IX = 1 + j w Cx R when Z copies all that the X source supplies, so Cx is the imaginary part over w R. The own stretch row cx_inside holds it to 0.04 C of the next release's biquad, 0.2 pF with C = 5 pF (architecture, Section 13.1). On the first release's extracted netlist the bench reads 1.36 at +31.1 degrees at tt, as the review's own deck did (design review, finding N1). The figures at tt are from `signoff sim signoff/ddcc.toml noise ac cx --corner tt --samples 0` on each attempt's extracted netlist, and the first release's Cx from the same bench on the tree of 0eefd8d. The area, the outline and Cx are given in the following table.

| Attempt | Commit | Area (um2) | Outline (um) | Row length (um) | Cx at tt (pF) | IZ/IX at tt | Wiring (fF) | Sign-off |
|---|---|---|---|---|---|---|---|---|
| first release | 34209e8 | 7,687.7 | 176.0 by 43.7 | 140, mirrors only | 3.52 | 1.361 at +31.1 degrees | not read | PASS |
| 1 | 2e4488a | 7,445.6 | 110.1 by 67.7 | 100 | 2.56 | 1.257 at +24.0 degrees | 782 | every check but faults, then faults 5 of 5 |
| 2 | 438b3e1 | 5,469.4 | 88.6 by 61.7 | 80 | 2.55 | 1.258 at +23.9 degrees | 677 | every check but faults, then faults 5 of 5 |
| 3 | b93e313 | 4,361.3 | 84.3 by 51.8 | 80 | 2.35 | 1.242 at +22.3 degrees | 562 | every check but faults, then faults 5 of 5 |

The worst figure of every row over the five corners (sign-off run) and over the fourteen conditions of the crossing run is given in the following table, with the first release's from Section 10 and Section 11 (sign-off run and crossing run at 34209e8 and 2cb1c55). The model rows are those of each attempt's own card.

| Row | Limit | First release, corners | crossings | Attempt 1, corners | crossings | Attempt 2, corners | crossings | Attempt 3, corners | crossings |
|---|---|---|---|---|---|---|---|---|---|
| idd (uA) | at most 15 | 12.237 | 14.52 | 12.24 | 14.52 | 12.24 | 14.52 | 12.22 | 14.49 |
| noise_y1 (nV/sqrt(Hz)) | at most 80 | 65.56 | 67.63 | 63.19 | 65.01 | 64.17 | 67.08 | 64.60 | 65.88 |
| noise_x (pA/sqrt(Hz)) | at most 10 | 2.456 | 2.47 | 2.495 | 2.514 | 2.495 | 2.517 | 2.459 | 2.462 |
| alpha, lowest | 0.95 to 1.05 | 0.99989 | 0.9996 | 0.9998 | 0.9996 | 0.9998 | 0.9995 | 0.9997 | 0.9995 |
| bw_x (MHz) | at least 1 | 2.053 | 1.968 | 2.846 | 2.750 | 2.753 | 2.753 | 2.534 | 2.510 |
| tracking (mV), 40 samples at tt | at most 15 | 2.806 | 2.806 | 3.111 | 3.111 | 3.704 | 3.704 | 5.137 | 5.137 |
| tracking_corners (mV) | at most 15 | 1.039 | 1.70 | 1.071 | 1.587 | 1.496 | 4.131 | 1.720 | 2.172 |
| peaking (dB) | at most 3 | 0.257 | 0.481 | 0.437 | 0.677 | 0.287 | 0.325 | 0.262 | 0.262 |
| model_alpha (%) | at most 10 | Section 12 | Section 12 | 0.0019 | 0.0019 | 0.0017 | 0.0017 | 0.0017 | 0.0017 |
| model_bw (%) | at most 10 | Section 12 | Section 12 | 0.434 | 0.434 | 3.631 | 3.632 | 1.558 | 1.558 |
| model_response (dB) | at most 1 | Section 12 | Section 12 | 0.413 | 0.413 | 0.345 | 0.345 | 0.362 | 0.362 |
| crossing_noise_y1_ff_hot (nV/sqrt(Hz)) | at most 80 | 63.95 | 63.95 | 62.03 | 62.03 | 62.94 | 62.94 | 63.28 | 63.28 |
| crossing_bw_x_ff_hot_low (MHz) | at least 1 | 4.056 | 4.056 | 4.178 | 4.178 | 8.770 | 8.770 | 3.819 | 3.819 |
| crossing_noise_y1_ss_hot_low (nV/sqrt(Hz)) | at most 80 | 67.63 | 67.63 | 65.01 | 65.01 | 67.08 | 67.08 | 65.88 | 65.88 |
| crossing_peaking_low (dB) | at most 3 | 0.022 | 0.022 | 0.230 | 0.230 | 0.113 | 0.113 | 0.104 | 0.104 |
| rx (kOhm), stretch | at most 2 | 0.256 | 0.552 | 0.243 | 0.513 | 0.275 | 0.548 | 0.301 | 0.568 |
| rz (MOhm), stretch, lowest | at least 1 | 1.613 | 1.613 | 1.347 | 1.347 | 1.309 | 1.309 | 1.309 | 1.309 |
| area (um2), stretch | at most 1500 | 7,687.7 | 7,687.7 | 7,445.6 | 7,445.6 | 5,469.4 | 5,469.4 | 4,361.3 | 4,361.3 |
| tracking_wide (mV), stretch | at most 15 | 9.08 | 10.94 | 9.436 | 11.27 | 10.13 | 12.32 | 10.30 | 12.90 |
| iz_offset (nA), stretch | at most 20 | 0.20 | 0.20 | 0.917 | 1.347 | 0.540 | 0.730 | 0.429 | 0.611 |
| model_alpha_corners (%), stretch | at most 10 | Section 12 | Section 12 | 0.0022 | 0.0022 | 0.0019 | 0.0019 | 0.0019 | 0.0019 |
| model_bw_corners (%), stretch | at most 10 | Section 12 | Section 12 | 6.618 | 6.618 | 3.749 | 3.749 | 1.756 | 1.756 |
| model_rx (%), stretch | at most 10 | Section 12 | Section 12 | 0.0028 | 0.0011 | 0.0034 | 0.0025 | 3.8e-05 | 0.0006 |
| model_rz (%), stretch | at most 10 | Section 12 | Section 12 | 3.1e-05 | 2.1e-05 | 5.6e-05 | 5.7e-05 | 3e-05 | 3.2e-05 |
| model_noise (%), stretch | at most 10 | Section 12 | Section 12 | 0.308 | 0.308 | 0.261 | 0.261 | 0.239 | 0.239 |
| model_bw_load (%), stretch | at most 10 | Section 12 | Section 12 | 4.068 | 4.067 | 1.443 | 1.443 | 2.590 | 2.590 |
| cx_inside (pF), stretch | at most 0.2 | 3.80 | 3.80 | 2.763 | 2.763 | 2.759 | 2.759 | 2.560 | 2.560 |
| crossing_rx_hot (kOhm), stretch | at most 2 | 0.552 | 0.552 | 0.513 | 0.513 | 0.548 | 0.548 | 0.568 | 0.568 |
| crossing_tracking_wide (mV), stretch | at most 15 | 10.94 | 10.94 | 11.27 | 11.27 | 12.32 | 12.32 | 12.90 | 12.90 |
| crossing_tracking_wide_sf_cold (mV), stretch | at most 15 | 13.24 | 13.24 | 13.65 | 13.65 | 14.26 | 14.26 | 14.65 | 14.65 |

The first sign-off run of each attempt failed only the fault model_alpha_high, whose patch no longer applied to the refitted tt card. With the patch made again for that card, `signoff run signoff/ddcc.toml --only faults` caught all five faults in each tree, diffusion_space_cut included, whose patch moves the parts of the first row of upper NMOS parts in the new floorplan. Every attempt meets every binding row at the five corners and at every crossing, and every stretch row but area and cx_inside. The runs took 165 s to 198 s for the sign-off and 206 s to 230 s for the crossings, with three attempts sharing six cores.

### 13.5 Choice

Attempt 3 is the smallest, and it meets every binding row at the corners and crossings, so it replaces the design; no other attempt lies within 10 % of its area. Against the first release's worst figures over the corners and crossings, noise_y1 reads 65.88 nV/sqrt(Hz) against 67.63, idd 14.49 uA against 14.52 and bw_x 2.51 MHz against 1.97, all within 5 % or better. Peaking reads 0.26 dB at worst against the bound of 1 dB, tracking 5.14 mV against 10 mV, and the outline is 1.63 times as long as it is wide. Every planted fault is caught, and `signoff run signoff/ddcc.toml` at 3d0c60b, with the refitted cards and the fault patch committed, reads SIGNOFF PASS. The model cards were refitted by `make model-fit` and committed at 3d0c60b, and the datasheet was rebuilt by `make datasheet`.

The tracking over mismatch rose from 2.81 mV to 5.14 mV, with a hand sigma of 1.59 mV against 0.79 mV. crossing_tracking_wide_sf_cold reads 14.65 mV against its stretch bound of 15 mV, the closest of any row, and cx_inside 2.15 pF to 2.56 pF against 0.2 pF.

### 13.6 What sets the area

Attempt 3 is 2.9 times the stretch row. Its transistor parts alone are drawn on 2,094 um2, of which the folded bias mirror takes 1,266 um2, and the rings, the gaps between parts and rows, the wiring band between the rings and the port pads take the other 2,267 um2 of the outline. CC lies over the NMOS rows. The bias units cannot be shorter than 12 um while the tracking of the wide sweep at mos_sf and -40 C holds, and 0.5/8 um units read 15.36 mV there. CC cannot fall much below 2 pF (about 1,300 um2 of MIM) while the peaking holds 1 dB at 0.8 uA of bias current, where 1.84 pF already read 0.92 dB on the schematic. Even with units of 0.5/8 um, whose 5-row fold would be drawn on 871 um2, the transistor parts alone would take about 1,700 um2, more than the 1,500 um2 of the row before any ring or wiring, so miss:ddcc:area_stretch stays with 4,361.3 um2. A cascode on the tails, which Section 11 names for the wide sweep, would let the bias units shrink, and it is a change of topology that this revision did not make.

## 14 Open points

The points below are not closed by the schematic and extracted runs. The second to fourth were measured on the first release and have not been measured again on the revised design.

- At 1.08 V and 125 C, the input devices of the revised design leave saturation at fs by 25 mV and keep 1 mV at mos_ss and 16 mV at tt (`python3 -m betony.ddcc.report --corner tt --corner ss_hot --corner fs --temp 125 --vdd 1.08` at 14a7ae4), against 42 mV, 21 mV and 3 mV short on the first release (Section 2). The margin grew mostly because the shorter input devices need more VGS1 (0.208 V against 0.176 V at mos_ss, 125 C and 1.08 V), which adds to VDS(M2) (Section 2). Every row still holds there.
- MP is at the edge of saturation where slow NMOS meet fast PMOS. It has 9 mV to spare at sf and is 8 mV short at mos_sf and -40 C (Sections 3 and 11), against 38 mV or more at the other conditions of Section 2.
- MC1 or M8 leaves saturation at mos_ff and 125 C when IX reaches -2 uA or +2 uA, and rx rises to 3.58 kOhm there at IX = +2 uA (Section 2, and design review, findings V1 and V2).
- The Z offset current reaches 94 nA over 300 mismatch samples (Section 4), against the stretch bound of 20 nA, which is judged at the corners only. The alpha spread over mismatch has doubled from the first schematic.
- The block is 4,361.3 um2 against the stretch area of 1,500 um2 (Section 13.6). The folded bias mirror takes 1,266 um2, and CC 1,444 um2 of MIM over the NMOS rows.
- Z copies 2.15 pF to 2.56 pF inside X over the corners, against the 0.2 pF of the stretch row cx_inside, which the next release's biquad needs (Section 13.4).
- The bandwidth figure lies on a shelf of the response and moves by several MHz between close designs (Section 7). At tt the shelf lies just below -3 dB on the schematic (3.65 MHz) and 0.25 dB above it after extraction (7.22 MHz), as Section 10 gives.
- The tracking error over +-100 mV at mos_sf and -40 C reads 14.65 mV after extraction, 0.35 mV inside its stretch bound (Sections 11 and 13.4).
- The behavioural model holds VX/VY1 within 0.55 dB at the five corners with 2 pF on X, but not VX/VY2 and VX/VY3 (up to 9.6 dB and 7.6 dB), and it is linear (Section 12).
- The bias mirror in 2 or 4 rows would put MB and M12 off its axis (miss:primitives:mirror_fold_even_rows); the generator folds it into an odd number of rows, 7 in this design.
