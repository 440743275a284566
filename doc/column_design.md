# Bitcell and column design note

The column stores sixteen weights in sixteen bitcells stacked along the
column line cl. Each bitcell is a 6T latch written through its word line and
the bitline pair, with a read port of two NMOS in series from cl to vss. The
read port sinks the unit current IU when the stored bit q and the row's input
line are both high. The high level of an input line is VIN, set by a replica
of the read port at 16 IU, so that IU does not depend on the thresholds of the
corner. The DDCC holds cl at the reference and integrates the column current,
which is the dot product of the weights and the input bits.

## 1 Cells and sizes

design/column.toml sizes the bitcell and the read-out's periphery, and
`make column` renders cells/bitcell.spice, cells/cim_column.spice and
cells/cim_readout.spice (Section 8) from it through the shared renderer
betony/schematic.py, which also renders the DDCC. The bitcell's devices are
given in the following table.

| Device | Function | Type | W/L (um) | Gate |
|---|---|---|---|---|
| MN1, MN2 | latch pull-downs | sg13_lv_nmos | 0.3/0.13 | qb, q |
| MP1, MP2 | latch pull-ups | sg13_lv_pmos | 0.15/0.13 | qb, q |
| MA1, MA2 | access, bl to q and blb to qb | sg13_lv_nmos | 0.15/0.13 | wl |
| MRQ | read select, source at vss | sg13_lv_nmos | 0.2/0.13 | q |
| MRI | read input, drain at cl | sg13_lv_nmos | 16 x 0.2/0.5 in series | in |

The ports of the two cells are given in the following table.

| Cell | Ports, in order |
|---|---|
| bitcell | wl bl blb in cl vdd vss |
| cim_column | wl[0] to wl[15], bl, blb, in[0] to in[15], cl, vdd, vss |

MRI is a chain of sixteen gates in series on the input line (Section 6.2),
rendered as XMRI_1s1 to XMRI_1s16 from cl, with inner nets xmri_1s1 to
xmri_1s15. Each row has its own word line, so that every row can be written
on its own (review finding C3). The input device sits at the top of the read port, with
its drain on cl. A replica port with its input joined to cl is then a
diode whose gate voltage includes the drop across MRQ, and that drop is the
same in the column's ports, which carry the same current.

## 2 Read-port sizing by hand

The input device sets IU at the gate voltage VIN, so its size decides the
overdrive, the off current and the matching of the unit currents. The unit
current sigma over mean is the root sum of squares of three terms of the
kit's mismatch model (its NMOS coefficients are 3.9 mV um for the threshold,
0.5 % um for the mobility and 4 nm for the width):

- threshold: gm/ID times 3.9 mV over the square root of W L,
- width: 4 nm over W, which does not fall with the length,
- mobility: 0.5 % over the square root of W L.

The gm/ID, threshold and gate capacitance of the device alone at 100 nA, with
its drain at 0.6 V, are given in the following table
(`python3 -m betony.column.hand design/column.toml`, run by `make column-hand`
at d2b60c7). The dot error is the mean plus 3 sigma of the worst
endpoint-line error of the all-ones pattern with 0 to 16 inputs, over 4000
draws of betony/column/dot.py with that sigma.

| Corner | VGS at IU (mV) | VTH (mV) | Overdrive (mV) | gm/ID (1/V) | ID at VGS = 0 (% of IU) | Cgg (fF) | Sigma (%) | Dot error (LSB) |
|---|---|---|---|---|---|---|---|---|
| tt | 349.9 | 170.6 | 179.3 | 10.31 | 0.027 | 15.1 | 3.49 | 0.209 |
| ss_hot | 381.3 | 149.8 | 231.5 | 7.76 | 0.213 | 14.6 | 2.95 | 0.176 |
| ff_cold | 308.0 | 156.4 | 151.6 | 12.66 | 0.008 | 15.9 | 4.04 | 0.242 |
| sf | 381.8 | 200.6 | 181.2 | 10.22 | 0.010 | 14.9 | 3.47 | 0.208 |
| fs | 318.1 | 140.7 | 177.4 | 10.40 | 0.073 | 15.3 | 3.51 | 0.210 |

At tt the three terms are 2.84 %, 2.00 % and 0.35 %. Three sizes were
compared at tt with the same command on edited copies of the sizing file, as
given in the following table.

| Input device (um) | Overdrive (mV) | gm/ID (1/V) | Cgg (fF) | Sigma (%) | Dot error (LSB) |
|---|---|---|---|---|---|
| 0.15/4 | 128.3 | 13.09 | 4.2 | 7.14 | 0.427 |
| 0.15/6 | 162.4 | 11.21 | 6.7 | 5.35 | 0.320 |
| 0.2/10 | 179.3 | 10.31 | 15.1 | 3.49 | 0.209 |

The 0.15/4 um device misses the overdrive of 0.15 V and leaves 0.07 LSB of
margin. At 0.15 um the width term alone is 2.67 %, whatever the length, so
the chosen device is 0.2 um wide and 10 um long. It holds the overdrive at
every corner (151.6 mV at ff_cold is the least) and draws at most 0.21 % of
IU with its input at 0 V (ss_hot).

Its gate costs charge on VIN. Sixteen lines rising together take about
16 x 15.1 fF x 0.35 V = 85 fC, which shares about 70 mV of VIN with a 1 pF
decoupling capacitor at once. The replica restores it with a time constant of
about 1 pF / (1.6 uA x 10.3 /V) = 61 ns, within the 0.5 us reset.

The single gate leaked 3.4 % of IU at mos_ff and 125 C, and a chain of
sixteen gates of 0.2/0.5 um in series replaced it (Sections 6.1 and 6.2).
Its hand figures are given in the following table (`python3 -m
betony.column.hand design/column.toml --corners signoff/column.limits.toml
--corners signoff/column_crossings.toml --size 16x0.2/0.5` at 66b0870). VTH
is that of the gate at the source end, and the charge is 16 Cgg VIN.

| Corner | VGS at IU (mV) | VTH (mV) | Overdrive (mV) | gm/ID (1/V) | ID at VGS = 0 (% of IU) | Cgg (fF) | 16 Cgg VIN (fC) | Sigma (%) | Dot error (LSB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 437.6 | 264.4 | 173.2 | 10.97 | 0.0016 | 12.6 | 87.9 | 3.44 | 0.206 |
| ss_hot | 476.4 | 267.0 | 209.4 | 8.61 | 0.0145 | 11.8 | 89.9 | 2.73 | 0.163 |
| ff_cold | 387.4 | 231.5 | 155.9 | 12.90 | 0.0005 | 13.6 | 84.2 | 4.03 | 0.241 |
| sf | 478.1 | 302.9 | 175.2 | 10.90 | 0.0004 | 12.4 | 95.0 | 3.42 | 0.205 |
| fs | 398.3 | 227.0 | 171.3 | 11.05 | 0.0054 | 12.7 | 81.0 | 3.47 | 0.207 |

The chain holds the overdrive at every corner (155.9 mV at ff_cold is the
least) and draws about the single gate's charge from VIN. The sigma of the
chain by hand takes every term of one gate down by the square root of the
number of gates. The port bench read 3.63 % over 40 samples at tt against
3.44 % by hand, but the same model gave 2.83 % for twenty gates of 0.5 um
where the bench read 4.00 %, and 4.24 % for twenty gates of 0.3 um where it
read 5.38 % (Section 6.2). For chains of short gates the model reads up to
29 % low, beyond the scatter of a 40-sample sigma (about 11 %), so the bench
and not the hand figure decides port_sigma for them.

### 2.1 Budget of the dot error over mismatch

The locked row dot_error_mc allows 0.5 LSB of mean plus 3 sigma over 40
samples. The budget keeps 0.2 LSB of it for the error that mismatch does not
cause (the rising lines, VIN's recovery, the hold drift of finding C2 and the
DDCC's nonlinearity) and for the scatter of a 40-sample estimate, which is
about 0.02 LSB at these sigmas. Mismatch of the unit currents may therefore
take 0.3 LSB, and by the model of Section 2 that is a sigma of 5.0 % (0.299 LSB
over 4000 draws). The own row port_sigma holds the simulated sigma to 5 %.
The single gate's 3.49 % by hand gave 0.209 LSB, a margin of 0.29 LSB to the
limit, or 0.09 LSB after the reserve. The chain's 3.44 % gives 0.206 LSB.

The review estimated 0.42 LSB at 0.15/4 um and 0.30 LSB at 0.15/6 um, and
this model gives 0.427 and 0.320 LSB at those sizes.

## 3 Read-port bench

benches/column/port.sp holds sixteen bitcells as the replica, their inputs and
column lines joined at VIN and fed 16 IU, and three more bitcells on column
lines at 0.6 V: one holding 1 with its input at VIN, one holding 1 with its
input at 0 V and one holding 0 with its input at VIN. Every cell is held in
its state by a high word line and driven bitlines, so that the operating
point needs no initial condition. The bench prints the unit current IU, the
applied unit current and, as the figure iu_ratio, their ratio. The figures
of the extracted column, with the input device of sixteen series gates of
0.2/0.5 um (Section 6.2), are given in the following table beside the hand
figures of Section 2 for the same device (`signoff run signoff/column.toml`
and `python3 -m betony.column.hand design/column.toml` at 1da9d16).

| Corner | IU (nA) | iu_ratio | Input at 0 V (% of IU) | Hand, ID at VGS = 0 (% of IU) | q at 0 (% of IU) | VIN (mV) | Hand, VGS at IU (mV) |
|---|---|---|---|---|---|---|---|
| tt | 100.57 | 1.0057 | 0.0016 | 0.0016 | 0.0019 | 438.5 | 437.6 |
| ss_hot | 100.45 | 1.0045 | 0.0143 | 0.0145 | 0.0158 | 477.4 | 476.4 |
| ff_cold | 100.76 | 1.0076 | 0.00046 | 0.0005 | 0.00048 | 388.3 | 387.4 |
| sf | 100.42 | 1.0042 | 0.00043 | 0.0004 | 0.00039 | 478.8 | 478.1 |
| fs | 100.73 | 1.0073 | 0.0054 | 0.0054 | 0.0061 | 399.3 | 398.3 |

VIN lies 0.7 mV to 1.0 mV above the chain's VGS alone, the drop across MRQ
and the replica's lower drain voltage. IU reads 0.4 % to 0.8 % above the
applied 100 nA, against 2 % to 4 % with the single 0.2/10 um gate
(d2b60c7), because only the top gate of a chain sees the drain, so the
column's ports at 0.6 V and the replica at VIN differ less in current. That
gain error is common to every row.

Over 40 mismatch samples at tt the unit current reads 95.3 nA to 110.0 nA,
a sigma over mean of 3.63 % (row port_sigma), against 3.44 % by hand. The
replica's own mismatch adds the square root of 1 + 1/16 to the bench's
figure, and it is common to the column. The own rows are given in the
following table, with the worst figure of the same run.

| Row | Figure | Bound | Conditions | Worst after extraction |
|---|---|---|---|---|
| port_sigma | port.iu_na, sigma over mean of 40 samples | at most 5 % | tt | 3.63 % |
| port_unit | port.iu_na | 90 nA to 110 nA | the five corners, and the crossings at 100 nA (port_unit_crossings) | 100.42 nA (sf) to 100.76 nA (ff_cold) |
| port_iu_ratio | port.iu_ratio | 0.9 to 1.1 | the five corners and every crossing | 1.0042 (sf) to 1.0076 (ff_cold) |
| port_off_input | port.off_in_pct | at most 1 % | the five corners | 0.0143 % (ss_hot) |
| port_off_weight | port.off_q_pct | at most 1 % | the five corners | 0.0158 % (ss_hot) |
| crossing_port_off_input_ff_hot | port.off_in_pct | at most 1 % | mos_ff at 125 C, 1.2 V and 1.08 V | 0.634 % |

The unit current is held within 10 % of 100 nA, so that 16 IU stays inside
the DDCC's 2 uA range with the integrator's LSB near its baseline.

## 4 Write and read-back

benches/column/rw.sp is written by betony/column/patterns.py, which holds the
eight patterns and the timing, and `make rw-deck` writes it again. Each
pattern is written row by row and then read back row by row, in slots of
10 ns. A write drives the bitlines to the bit and its complement and raises
the word line for 5 ns. A read precharges both bitlines to VDD for 3 ns,
releases them, raises the word line for 5 ns and strobes the pair 0.1 ns
before the word line falls. Each bitline carries 20 fF for the sense input
and wiring. betony/column/rw_check.py compares the pair at every strobe, as
a sense amplifier of 50 mV offset would, and rw.errors counts the cells of a
pattern with a wrong read. Every input line is low, and cl sits at 0.6 V.

The patterns, row 0 first, are given in the following table.

| Pattern | Bits |
|---|---|
| zeros | 0000000000000000 |
| ones | 1111111111111111 |
| checker_even | 1010101010101010 |
| checker_odd | 0101010101010101 |
| upper_half | 0000000011111111 |
| lower_half | 1111111100000000 |
| single_row | 0000000001000000 |
| random (fixed) | 1011001110001101 |

benches/column/margins.sp, written by the same generator, holds the margin
cells. Two bitcells with the word line high and both bitlines at VDD have q
and then qb forced from 0 V to VDD over 1 us, which traces the read
butterfly. A third cell is written to 1 and then sees bl fall from VDD to
0 V over 1 us with blb at VDD. The read static noise margin is the side of
the largest square in the smaller lobe of the butterfly, taken along the 45
degree diagonal between crossings of the two curves
(betony/column/margins.py). The write margin is the bl voltage at which q
falls below qb. Up to d2b60c7 the margin cells ran in the rw transient
beside the column, and the figures below come from that deck; they moved to
their own bench after extraction (Section 7.3).

The figures on the schematic are given in the following table
(`signoff run signoff/column.toml` at d2b60c7).

| Corner | rw.errors | Read SNM (mV) | Write margin (mV) |
|---|---|---|---|
| tt | 0 | 227.7 | 401.6 |
| ss_hot | 0 | 224.0 | 401.9 |
| ff_cold | 0 | 223.4 | 410.3 |
| sf | 0 | 255.5 | 337.5 |
| fs | 0 | 201.2 | 463.0 |

### 4.1 Bounds of the margins

A margin must stay positive under mismatch for every bit. The margin bench
was run over mismatch on the sizing committed at d2b60c7
(`signoff sim signoff/column.toml margins --corner tt --samples 300`, and 100
samples at each other corner). The sigma of the read SNM was 13.1 mV at tt
and at most 14.9 mV (ff_cold), and that of the write margin 26.0 mV at tt and
at most 25.3 mV elsewhere. The least sample read 147.7 mV of SNM (fs) and
269.9 mV of write margin (sf).

The own rows hold each margin at six of its worst sigmas, which leaves a
failing fraction near 1e-9 a cell: read_snm at least 100 mV (6 x 14.9 mV =
89 mV) and write_margin at least 160 mV (6 x 26.0 mV = 156 mV). The design
meets them by 101 mV and 177 mV at its worst corners.

### 4.2 Read-stability fault

The fault read_unstable (tests/faults/read_unstable.patch, build
`make column`) moves MN1 into a group of its own at 0.15/6 um, and
`make column` draws the cell again with the long pull-down, 7.01 um high. The
lobe on the side where q holds 0 shrinks below 1 mV, and at fs and ff_cold
a read of a stored 0 flips the cell. `signoff run signoff/column.toml`
caught it through spec:write_read on the schematic at d2b60c7 and on the
extracted column at 4f8fe45, with 70 wrong bits at ff_cold and at fs. Since
the CI-budget repair the fault is judged on the own row read_stable, which
holds rw.errors to 0 at those two corners alone (Section 5.2).

A symmetric fault did not fail the bench. With access devices of
0.6/0.13 um against pull-downs of 0.15/0.5 um, a cell written to 1 did not
hold it in read condition at fs, yet every read returned the written bit at
tt and fs. The cell settles near its metastable point while the word line is
high, and the falling bitline restores the stored bit, so a deterministic
transient cannot show the loss that mismatch would cause. The read_snm row
holds that case instead (design review, finding B1).

## 5 Run time

The rw transient of 2.56 us carried the tolerances of finding C2 (reltol =
1e-5, abstol = 1e-15, chgtol = 1e-18) and took 5.1 to 5.3 minutes a corner
on one core on the extracted column (sign-off run at 4f8fe45). The bench
ran ten times in CI, five corners for write_read and five more in the copy
of the planted fault. Halving every slot to 5 ns saved nothing, because the
step is set by the 0.1 ns edges, whose number stays the same (345 s for
143,900 time points against 333 s for 145,900 at tt). Reading each row once
instead of twice found the same 24 wrong bits on the fault at fs in a
two-pattern trial, at two thirds of the cost, and the bench reads each row
once.

### 5.1 Tolerance study

Each bench was run at the five corners with `signoff sim signoff/column.toml
BENCH --corner tt,ss_hot,ff_cold,sf,fs --out build/study/BENCH_c2` on the
cells and decks of 7170c12, rw and margins on the extracted column, dot on
the schematic of the read-out, and dotmc on its first five samples (`--corner
tt --samples 5`). rw and margins ran again at fs and ff_cold in a copy
patched with tests/faults/read_unstable.patch and rebuilt with `make
column`. betony/column/tolerance_study.py then copied every run folder,
replaced reltol, abstol and chgtol on the deck's .option line by each set
below, ran ngspice on one thread, and read the time points from its log, its
CPU seconds from the process's resource usage, and the figures that the deck
and the bench's post script print. Gear integration and the rshunt of rw.sp
stay in every set. The runs were made six at a time on the 8-core
development machine, for example:

    python3 -m betony.column.tolerance_study --runs design=build/study/rw_c2/spec/rw \
      --runs fault=COPY/build/study/rw_c2/spec/rw --spiceinit build/study/rw_c2/spice/.spiceinit \
      --post "python3 -m betony.column.rw_check" --bound errors=0 --bound sense_margin_mv=5 \
      --out build/study/tol_rw -j 6

The sets are given in the following table. An empty entry is the kit's
default (reltol 1e-3, abstol 1e-12 A, chgtol 1e-14 C).

| Set | reltol | abstol | chgtol |
|---|---|---|---|
| c2 | 1e-5 | 1e-15 | 1e-18 |
| chgtol16 | 1e-5 | 1e-15 | 1e-16 |
| abstol12 | 1e-5 | 1e-12 | 1e-18 |
| reltol4 | 1e-4 | 1e-15 | 1e-18 |
| reltol | 1e-5 | | |
| kit | | | |

rw.sense_margin_mv is the smallest distance of the bitline pair's
difference from the decision level of the 50 mV sense amplifier, on the side
of the written bit, over every strobe; it is negative where a read is wrong.
On the design the low bitline discharges fully within the word pulse, so the
margin reads 1151.3 mV at worst at every corner and set. On the fault the
flipped cells read -932.6 mV at ff_cold and -1056.2 mV at fs with the C2
tolerances. The rw figures are given in the following table, with the
design's five corners and the fault's two.

| Set | Time points at tt | CPU s, design | CPU s, fault | Wrong bits, design | Wrong bits, fault (fs, ff_cold) | Largest margin change, design (mV) | Largest margin change, fault (mV) |
|---|---|---|---|---|---|---|---|
| c2 | 145,865 | 1122 | 506 | 0 | 70, 70 | 0 | 0 |
| chgtol16 | 73,447 | 626 | 279 | 0 | 70, 70 | 0.00 | 3.41 |
| abstol12 | 142,360 | 998 | 434 | 0 | 70, 70 | 0.00 | 0.25 |
| reltol4 | 72,610 | 569 | 263 | 0 | 70, 70 | 0.00 | 4.23 |
| reltol | 30,807 | 267 | 131 | 0 | 70, 70 | 0.01 | 8.20 |
| kit | 14,429 | 105 | 46 | 0 | 70, 70 | 0.28 | 111.47 |

Every set reads the same wrong bits. reltol4 is the cheapest set whose
margins stay within 5 mV of the C2 run everywhere, so rw.sp takes it, at
half the time. The reltol set moves the fault's margin at ff_cold by 8.2 mV,
and the kit's defaults by 111 mV. The margin bench runs in under 0.5 s a
corner at every set. It shares the option line of rw.sp, and at reltol4 its
read SNM and write margin stay within 0.05 mV of the C2 run on the design
and on the fault.

The dot figures at the five corners are given in the following table, as
the largest change from the C2 run over the corners. monotone reads 1 in
every run.

| Set | Time points at tt | CPU s, five corners | error_lsb (LSB) | vin_error_mv | line_error_mv | hold_error_pct |
|---|---|---|---|---|---|---|
| c2 | 21,313 | 548 | 0 | 0 | 0 | 0 |
| chgtol16 | 11,367 | 331 | 0.00006 | 0.0038 | 3e-6 | 5e-6 |
| abstol12 | 19,933 | 379 | 0.00035 | 0.0268 | 4e-5 | 1.5e-5 |
| reltol4 | 10,557 | 249 | 0.00033 | 0.0336 | 5e-5 | 1.4e-5 |
| reltol | 4,903 | 115 | 0.00047 | 0.0295 | 5e-5 | 1.5e-5 |
| kit | 2,101 | 42 | 0.00096 | 0.1206 | 1.5e-4 | 1.4e-5 |

The dotmc figures on the first five samples are given in the following
table, in the same form.

| Set | Time points, sample 1 | CPU s, five samples | error_lsb (LSB) | lsb_mv |
|---|---|---|---|---|
| c2 | 9,039 | 230 | 0 | 0 |
| chgtol16 | 4,883 | 146 | 0.00004 | 0.0002 |
| abstol12 | 8,358 | 180 | 0.00025 | 0.0007 |
| reltol4 | 4,548 | 121 | 0.00024 | 0.0007 |
| reltol | 2,208 | 60 | 0.00046 | 0.0011 |
| kit | 1,049 | 25 | 0.00076 | 0.0004 |

Every set holds error_lsb within 0.001 LSB of the C2 run, against the bound
of 0.01 LSB. vin_error is the figure that the tolerances move. To see the
bench after extraction, dot at tt and ff_cold and dotmc on samples 1 and 2
were run again on a partly extracted read-out, the schematic of cim_readout
around the extracted cim_column of the rw runs and the DDCC extracted with
parasitics "c" (`signoff sim` of the op bench on a copy of
signoff/ddcc.toml with parasitics "c"), each put in place of its schematic
with the study's --cells option. The figures are given in the following
table.

| Set | dot CPU s, tt | vin_error_mv, tt | vin_error_mv, ff_cold | error_lsb, tt | dotmc CPU s, sample 1 | dotmc error_lsb, samples 1 and 2 |
|---|---|---|---|---|---|---|
| c2 | 128.4 | 0.167 | 0.028 | 0.0411 | 61.0 | 0.0501, 0.1003 |
| chgtol16 | 68.0 | 0.139 | 0.016 | 0.0408 | | |
| abstol12 | 91.8 | 0.087 | 0.008 | 0.0401 | | |
| reltol4 | 63.1 | 0.154 | 0.017 | 0.0410 | | |
| reltol | 29.5 | 0.088 | 0.008 | 0.0400 | 14.8 | 0.0495, 0.0995 |

The kit's abstol of 1 pA moves vin_error by 0.08 mV there, a tenth of the
row's bound, while reltol4 stays within 0.013 mV. dot.sp therefore takes
reltol4. dotmc prints no settling figure, and takes the reltol set, whose
error_lsb stays within 0.0005 LSB on the schematic and 0.0008 LSB on the
partly extracted read-out, at a quarter of the C2 run's time. The kit's
defaults met the 0.01 LSB bound as well and were not taken, because they
once read 9.6 LSB on the dot deck (Section 8.6), and 35 of the 40 samples
are not compared.

### 5.2 Planted fault

The read_unstable fault flips cells only at fs and ff_cold (Section 4.2). It
is judged on the own row read_stable, which holds rw.errors to 0 at those
two corners, so its copy runs the rw bench twice instead of five times.
write_read still holds all five corners on the design.

With the new options, `signoff run signoff/column.toml` on the tree of
1d58420 on the 8-core development machine took 5 min 25 s, with spec 199 s
and faults 125 s as printed, 27.1 CPU-minutes in all. It read the same verdicts as
before, with dot_error_mc at 0.192 LSB over the 40 samples on the
schematic. The run on two cores is given in the CI budget, Section 2.

The study's CPU seconds were checked against that run. Its time points at
C2 equal those of the `signoff sim` logs of the same decks (145,865 at tt),
and its CPU seconds at the chosen sets add to about 1,320 for the
specification (rw 569, dot 249, 40 dotmc samples at 12.0, the margin bench
2 and 47 port runs of 0.4 s each), 661 s on two cores against the 674 s
that the CI run printed. The fault's two rw runs at reltol4 take 130 s and
133 s, against 138 s printed for the faults item with its `make column`.

### 5.3 Tolerances with the chain input

With sixteen series gates in each read port (Section 6.2) the decks of the
column and the read-out run several times slower, and CI took 65.2 minutes
on two cores at 1da9d16 (CI budget, Section 1.2). rw and dotmc were
therefore studied again with betony.column.tolerance_study on the extracted
netlists of `signoff run signoff/column.toml` at 1da9d16: rw at the five
corners and on the copy of the planted fault at fs and ff_cold, and dotmc on
its first five samples. The sets were c2, reltol4 and reltol of Section 5.1
and a new set, reltol4kit (reltol 1e-4 with the kit's abstol and chgtol),
run five and three at a time on the development machine. The rw figures are
given in the following table.

| Set | CPU s, design | CPU s, fault | Wrong bits, design | Wrong bits, fault (fs, ff_cold) | Largest margin change, design (mV) | Largest margin change, fault (mV) |
|---|---|---|---|---|---|---|
| c2 | 3468 | 1442 | 0 | 70, 70 | 0 | 0 |
| reltol4 | 1785 | 778 | 0 | 70, 70 | 0.00 | 4.20 |
| reltol | 855 | 390 | 0 | 70, 70 | 0.01 | 8.29 |
| reltol4kit | 519 | 220 | 0 | 70, 70 | 0.02 | 27.74 |

The dotmc figures are given in the following table, as the largest change
from the c2 run over the five samples.

| Set | CPU s, five samples | error_lsb (LSB) | lsb_mv |
|---|---|---|---|
| c2 | 1644 | 0 | 0 |
| reltol | 348 | 0.00089 | 0.0025 |
| reltol4kit | 203 | 0.00154 | 0.0044 |
| kit | 131 | 0.00132 | 0.0064 |

rw.sp takes reltol4kit. Its rows count wrong bits, which every set reads
alike at every corner and on the fault, and the design's margins stay within
0.02 mV of the c2 run. The fault's margin, 933 mV on the wrong side of the
decision level, moves by 27.7 mV at ff_cold, so the 5 mV bound of Section
5.1, a figure of the study and of no row, is given up for rw.sp to bring CI
within its limit. margins.sp keeps reltol4, since it runs in under a
second. dotmc.sp takes reltol4kit as well, within 0.0016 LSB of the c2 run
against the study's 0.01 LSB at 58 % of the time of the reltol set, and the
kit's defaults stay out for the reason of Section 5.1. dot.sp and dotmc.sp
also take KLU as the sparse solver. On the deck of the same run, dot at tt
took 244 CPU seconds with KLU against 342, with every figure of dot_check
within 1e-4 LSB and 1e-3 mV, and dotmc's first sample 61 against 70, within
4e-5 LSB. KLU left rw at 408 CPU seconds, so rw.sp does not take it.

## 6 Crossings

The crossings of architecture Section 2 are the eleven added conditions of
signoff/column_crossings.toml, which `make crossings` runs with `signoff run
signoff/column_crossings.toml --only spec` on the extracted column and
read-out. For the bias tolerance, the column's bias is the unit current, so
the port and dot benches run at 80 nA and 120 nA of it (tt_iu_low and
tt_iu_high), and the DDCC's bias current at 0.8 uA and 1.2 uA. The worst
figures over the added conditions are given in the following table, from
`make crossings` at 1da9d16, with the chain input of Section 6.2 and the
revised DDCC. The run read every row met and exited 0.

| Row | Worst at a crossing | Where | Bound |
|---|---|---|---|
| write_read | 0 wrong bits | every crossing | 0 |
| port_off_input | 0.634 % | mos_ff, 125 C, 1.2 V and 1.08 V | at most 1 % |
| port_off_weight | 0.832 % | mos_ff, 125 C, 1.08 V | at most 1 % |
| port_unit_crossings | 100.17 nA to 101.21 nA | mos_ss, -40 C, and mos_ff, 125 C | 90 nA to 110 nA |
| port_iu_ratio | 1.0017 to 1.0121 | mos_ss, -40 C, and mos_ff, 125 C | 0.9 to 1.1 |
| read_snm | 163.2 mV | mos_ff, 125 C, 1.08 V | at least 100 mV |
| write_margin | 344.3 mV | mos_ss, 125 C, 1.08 V | at least 160 mV |
| dot_error_corners, stretch | 0.1106 LSB | tt, 1.08 V | at most 0.5 LSB |
| pattern_error_corners, stretch | 0.1145 LSB | tt, 1.08 V | at most 0.5 LSB |
| vin_error | 0.534 mV | mos_ss, 125 C, 1.08 V | at most 1 mV |
| line_error | 0.0070 mV | mos_ff, 125 C, 1.08 V | at most 1 mV |
| hold_error | 4.4e-5 % | mos_ss, 125 C, 1.08 V | at most 0.3 % |
| charge_error | 0.542 % | 80 nA of IU | at most 1 % |

port_unit_crossings holds the band about the 100 nA baseline at the nine
crossings that apply 100 nA, and port_iu_ratio the port's current over the
applied one at all sixteen conditions, so the crossings at 80 nA and 120 nA
lose no check (Section 3). The off current at mos_ff and 125 C, 3.37 % of IU
with the single gate (4f8fe45 and 1d58420), now reads 0.634 %, and the row
crossing_port_off_input_ff_hot of signoff/column.toml holds it. No row
misses at a crossing, so signoff/pending holds no column_crossings row.
`make crossings` at 14a7ae4, with the solver sets of Section 5.3, again
read every row met and exited 0, with the column's part in 1949 s against
3891 s, and dot_error_corners and pattern_error_corners within 2e-4 LSB of
the figures above.

### 6.1 Off current of the read port by hand

At mos_ff and 125 C a port whose input line is at 0 V holds its input device
in weak inversion, where the drain current is

    ID = I0 (W/L) exp((VGS - VT + eta VDS) / (n UT)) (1 - exp(-VDS / UT))

so the port leaks Ioff = I0 (W/L) exp((eta VDS - VT) / (n UT)). The replica
sets VIN so that the same device carries IU. If IU were in weak inversion too,
Ioff/IU would be exp(-VIN / (n UT)) whatever the device's size, 0.57 % with
the VIN of 252.1 mV and the n UT of 48.8 mV that a single 0.2/10 um device
reads there. The device carries IU in moderate inversion, at a gm/ID of
8.0 /V against the 20.5 /V of 1/(n UT), where its current falls short of the
exponential by a factor of 6.2, and the ratio reads 3.52 %. The ratio is
therefore better written as

    Ioff / IU = I0 (W/L) exp((eta VDS - VT) / (n UT)) / IU

whose terms are the levers. The figures of the device alone at mos_ff and
125 C are given in the following table (`python3 -m betony.column.hand
design/column.toml --corners signoff/column_crossings.toml --corner ff_hot
--size ...` at 66b0870, one size for each --size, N series gates of W/L um).
The charge column is what sixteen rising lines draw from VIN, 16 Cgg VIN.

| Input device | VIN at IU (mV) | VTH (mV) | gm/ID (1/V) | Ioff, VDS = 0.6 V (% of IU) | Ioff, VDS = 0.05 V (% of IU) | n UT at VGS = 0 (mV) | Cgg (fF) | 16 Cgg VIN (fC) | Sigma by hand (%) |
|---|---|---|---|---|---|---|---|---|---|
| 1 x 0.2/10, today's | 252.1 | 30.0 | 8.01 | 3.518 | 2.318 | 48.8 | 15.4 | 62.0 | 3.00 |
| 1 x 0.2/20 | 345.0 | 21.7 | 6.00 | 2.045 | 1.367 | 49.9 | 33.3 | 183.5 | 2.33 |
| 1 x 0.2/40 | 474.1 | 14.3 | 4.37 | 1.169 | 0.788 | 51.1 | 70.4 | 534.1 | 2.10 |
| 1 x 0.15/10 | 269.7 | 6.4 | 7.13 | 3.897 | 2.616 | 51.5 | 12.1 | 52.4 | 3.53 |
| 1 x 0.3/10 | 226.3 | 54.6 | 9.35 | 3.463 | 2.206 | 46.7 | 21.4 | 77.4 | 2.51 |
| 2 x 0.2/5 | 262.1 | 39.9 | 8.06 | 2.760 | 1.892 | 47.2 | 17.2 | 72.3 | 2.66 |
| 4 x 0.2/2.5 | 275.4 | 52.7 | 8.09 | 2.051 | 1.450 | 45.9 | 17.8 | 78.4 | 2.47 |
| 10 x 0.2/1 | 303.1 | 78.8 | 8.10 | 1.137 | 0.828 | 44.3 | 17.3 | 84.1 | 2.35 |
| 20 x 0.2/0.5 | 341.2 | 114.5 | 8.08 | 0.512 | 0.377 | 43.6 | 16.1 | 87.8 | 2.30 |
| 16 x 0.2/0.5 | 314.5 | 114.5 | 8.81 | 0.642 | 0.471 | 43.6 | 12.3 | 62.1 | 2.79 |
| 20 x 0.2/0.3 | 333.1 | 161.0 | 9.71 | 0.312 | 0.229 | 43.9 | 7.8 | 41.5 | 3.51 |

IU. Ioff does not depend on IU, so the ratio falls as 1/IU. The 0.2/10 um
device would reach 1 % at 352 nA, and sixteen units would then need 5.6 uA
at X against the DDCC's range of 2 uA, and a cint 3.5 times larger (14.3 pF,
about 9,500 um2 of MIM) to keep the unit step. IU is held at 100 nA by the
architecture, Section 6.3, and 16 x 1.2 x IU must stay inside 2 uA at the
bias-tolerance crossing, so this lever is out of reach in this read-out and
no attempt draws it.

Length and width. At a fixed IU the ratio falls with W/L, but the kit's
threshold falls with the length too (30.0 mV at 10 um, 14.3 mV at 40 um), so
doubling the length saves 42 % and not half. A 0.2/40 um device still reads
1.17 %, with 4.6 times the gate and 8.6 times the charge on VIN. The width is
no lever, because the narrow device's threshold is lower (3.90 % at 0.15 um,
3.46 % at 0.3 um).

Drain-induced barrier lowering. Ioff falls from 3.52 % at VDS = 0.6 V to
2.32 % at 0.05 V. The factor 1 - exp(-VDS / UT) accounts for 1.30 of that
ratio of 1.52, and the rest, 1.17, gives eta = n UT ln(1.17) / 0.55 V =
14 mV/V. The column line sits at vref, and DIBL adds 17 % to the leakage of a
10 um gate, so it is no lever either.

Series gates. The kit's threshold rises as the gate shortens, from 30.0 mV
at 10 um to 114.5 mV at 0.5 um at this condition. A chain of short gates in
series on one input, with plain diffusion between them, carries IU as one
gate of their whole length does in strong inversion, but leaks as the short
gate does. At the same 10 um of gate, the ratio falls from 3.52 % for one gate
to 0.51 % for twenty gates of 0.5 um. The chain's width term of the mismatch
falls by the square root of the number of gates, because every gate's width
is drawn on its own, and the threshold term stays that of the whole area.

Each lever costs one of four figures, given in the following list.

- Gate charge. The rising lines draw 16 Cgg VIN from VIN, and vin_error read
  0.90 mV of its 1 mV after extraction at ss_hot (Section 8.9). A chain
  raises VIN by its higher threshold, so twenty gates of 0.5 um draw 124 fC
  at ss_hot against 89 fC today, and need a shorter gate for the same charge.
- Mismatch. port_sigma holds the unit-current sigma to 5 % and dot_error_mc
  the ramp's error to 0.5 LSB (Section 2.1). Shorter gates at a fixed number
  raise gm/ID and the threshold term.
- Range. 16 IU must stay inside the DDCC's 2 uA, which fixes IU.
- Area. The chain is n L + (n - 1) 0.18 um long along the row, and the read
  port takes two thirds of the bitcell's width (Section 7.1).

### 6.2 Three attempts on the off current

Each attempt changed the read port's input device in design/column.toml and
nothing else, with its hand figure first (Section 6.1). Each was built with
`make column` and run with `signoff run signoff/column.toml` in a worktree of
its own commit. The column's part of `make crossings`, `signoff run
signoff/column_crossings.toml --only spec`, was started for attempts 1 and 3
as well, and both runs were stopped by restarts of the machine before they
ended. They were not run again, because each attempt had already missed a
binding row of the sign-off. Attempt 2 became the design, and its crossings
are those of Section 6. The figures are given in the following table. The
off current is the worst of the crossing row at mos_ff and 125 C (1.2 V and
1.08 V), which the sign-off configuration holds, vin_error the worst of the
five corners (ss_hot each time), and the energy that of the full-scale read
at tt. The first row is the single gate of Section 8.9.

| Attempt | Commit | Input device | Off current by hand (% of IU) | Off current, extracted (% of IU) | vin_error (mV) | port_sigma, 40 samples | dot_error_mc (LSB) | cim_column (um2) | cim_readout (um2) | Energy a read (pJ) | Sign-off |
|---|---|---|---|---|---|---|---|---|---|---|---|
| before | 20d4e45 | 1 x 0.2/10 | 3.52 | 3.373 | 0.902 | 0.0304 | 0.194 | 477.05 | 14,364.6 | 26.71 (schematic) | PASS |
| 1 | 1ab90e0 | 20 x 0.2/0.5 | 0.51 | 0.507 | 1.405 | 0.0400 | 0.187 | 581.9 | 14,364.6 | 26.67 | FAIL, vin_error |
| 2 | 85ceaf6 | 16 x 0.2/0.5 | 0.64 | 0.634 | 0.585 | 0.0363 | 0.225 | 500.5 | 14,364.6 | 26.69 | PASS |
| 3 | d9a8c91 | 20 x 0.2/0.3 | 0.31 | 0.308 | 0.421 | 0.0538 | 0.258 | 462.3 | 14,364.6 | 26.77 | FAIL, port_sigma |

The first attempt kept the gate area of the single gate. Its higher
threshold raised VIN by 122 mV at ss_hot, and the charge drawn from VIN rose
by 39 % by hand (124 fC against 89 fC), so that vin_error read 1.41 mV
against 1 mV. The second kept the single gate's charge with sixteen gates,
and vin_error fell to 0.59 mV, below the single gate's 0.90 mV, because the
chain's higher gm/ID at ss_hot (8.6 /V against 7.8 /V) speeds the replica's
recovery. The third halved the charge again with shorter gates, and its
sigma of 5.38 % missed port_sigma, against 4.24 % by hand (Section 2). The
read-out's outline is set by its capacitors and the DDCC, so it did not
change, and the energy, almost all the DDCC's quiescent current, moved by
less than 0.3 %.

The second attempt meets every binding row and every own row of the
sign-off, and replaced the single gate at c8c0a0c. Its off current at
mos_ff and 125 C reads 0.634 % against 1 %, so the crossing row binds now.

### 6.3 Pattern dependence

The dot bench reads seven patterns beside the all-ones ramp, each against
the line through the ramp's own samples at d = 0 and d = 16 (Section 8.2),
and pattern_error_lsb is the worst of them. The own row pattern_error holds
it to 0.5 LSB at tt, and the stretch row pattern_error_corners at the five
corners and every crossing. The distances at tt, at the two crossings at
mos_ff and 125 C, where the off current is largest, and at tt with 1.08 V,
where the row is worst, are given in the following table in LSB, from
`signoff run signoff/column.toml` and `make crossings` at 1da9d16.

| Pattern | tt | mos_ff, 125 C | mos_ff, 125 C, 1.08 V | tt, 1.08 V |
|---|---|---|---|---|
| all-zero weights, every input on (zeros) | 0.0155 | 0.0368 | 0.0370 | 0.0157 |
| checkerboard, even rows | 0.0671 | 0.0722 | 0.1084 | 0.1011 |
| checkerboard, odd rows | 0.0803 | 0.0752 | 0.1112 | 0.1145 |
| upper half | 0.0746 | 0.0744 | 0.1104 | 0.1087 |
| lower half | 0.0803 | 0.0754 | 0.1115 | 0.1145 |
| a single row | 0.0217 | 0.0429 | 0.0497 | 0.0283 |
| random | 0.0691 | 0.0718 | 0.1089 | 0.1038 |
| pattern_error_lsb | 0.0803 | 0.0754 | 0.1115 | 0.1145 |
| error_lsb of the ramp | 0.0765 | 0.0663 | 0.1023 | 0.1106 |

The zeros pattern and the ramp's sample at d = 0 both have no port
conducting, but they leak through different devices. In the zeros pattern
every port holds 0 with its input at VIN, so it leaks through the weight
device (port_off_weight), and at d = 0 every port holds 1 with its input at
0 V, so it leaks through the input device (port_off_input). By hand the
zeros pattern therefore lies 16 x (0.832 % - 0.634 %) of IU, 0.032 LSB,
above the line at mos_ff and 125 C, against 0.037 LSB read. With the
single gate the input device leaked more, and the same sum, 16 x (0.82 % -
3.37 %), gives -0.41 LSB against the -0.43 LSB read there. At tt the two leakages differ by
16 x 0.0003 % of IU, and the 0.016 LSB read there has another cause, which
was not analysed. The patterns at d = 8 read within 0.009 LSB of the ramp's
own error at every condition, so what remains of the pattern dependence
there is the ramp's curvature, which the endpoint line leaves at mid scale.

## 7 Layout

betony/column/layout.py draws both cells from design/column.toml with
klayout.db under the ordinary logic rules, and `make column` writes
build/gds/bitcell.gds and build/gds/cim_column.gds beside the schematics.
Every device is one finger of the sizing file's W and L.

### 7.1 Bitcell

The latch stands on four vertical diffusion strips, the two NMOS strips
outside and the two PMOS strips in one N-well between them. Each NMOS strip
carries its access device and pull-down in series, with the bitline contact
on the cell's lower edge, the storage node contact in the middle and the vss
contact on the upper edge. Each PMOS strip runs from its storage node contact
to a vdd contact on the upper edge. A cell mirrored about its lower edge
shares the bitline contacts, and one mirrored about its upper edge shares
the supply contacts. The word line is one poly line across both access
devices. The two inverter gates cross to the opposite storage node through
poly pads in the gap between the PMOS strips, the right gates one pad and
one poly space above the left ones, so that the two cross-coupling lines
pass each other. The read port lies left of the latch on one horizontal
strip (cl contact, input gate, shared diffusion rp, select gate, vss
contact), with its input device along the row. The sixteen 0.5 um gates of
MRI stand 0.18 um apart on the strip and join on a poly bar below it at the
input pad's height, and the last of them lies 0.265 um from the select gate,
so that the bar and the gates clear the select gate's pad. Where a strip narrows
from the 0.3 um of a contact to a device of 0.15 um or 0.2 um, the step lies
0.07 um from the gate, the poly-to-diffusion spacing, and the contact
0.14 um from it.

Bitlines, supplies and the column line run up the column on Metal2, with a
vss line on each side of the latch and a vdd line over each PMOS strip. The word line leaves the cell
on Metal1 at its right edge and the input line at its left edge. The cell has
no tie of its own, and the kit's deck checks LU.a and LU.b on every cell, so
the bitcell is signed off over one tie row, as the column places it. The
sizes are given in the following table, with the array pitch of the kit's
single-port and dual-port SRAM macros (RM_IHPSG13_1P and RM_IHPSG13_2P, read
from their bit arrays) for scale.

| Cell | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| bitcell_core, the cell stacked in the column | 16.74 | 1.55 | 25.95 |
| latch part of it, from the left vss line to the word-line pin | 5.10 | 1.55 | 7.91 |
| bitcell as signed off, with one tie row (bounding box) | 16.74 | 3.03 | 50.72 |
| kit cell, single-port macro, pitch | 2.81 | 1.07 | 3.01 |
| kit cell, dual-port macro, pitch | 4.42 | 1.23 | 5.44 |

The latch takes 2.6 times the kit's single-port cell. The kit's cell is drawn
under its SRAM rules (contact enclosures relaxed inside the SRAM marker) with
shared supply lines, while ours keeps the logic rules and two Metal2 lines
for each supply. Two thirds of the bitcell is the read port, whose input
device spans 10.7 um for the unit-current match of Section 2.

### 7.2 Column

cim_column stacks the sixteen cells with a tie row below every group of four
and one above the last. Within a group the cells alternate in orientation,
so that rows 0 and 1 share their supply contacts, rows 1 and 2 their bitline
contacts, and rows 2 and 3 their supply contacts again. A tie row holds a
substrate tie on each side of the N-well and a well tie inside it, joined to
the supply lines by Via1, and a Metal3 strap joins the two vss lines, which
otherwise meet only through the substrate. The column is 16.74 um by
29.90 um (500.53 um2), of which the five tie rows take 5.10 um of height.

The farthest N+ diffusion from a substrate tie is the shared vss contact in
the middle of a group, two cell heights and the tie row's clearance of
0.36 um from the tie's diffusion, 3.46 um. The own LU.b measurement
(doc/layout_rules.md) reads 3.460 um on the column, against 20 um. The
generator refuses a sizing whose cell height would put it past LU.b.

### 7.3 Figures after extraction

`signoff run signoff/column.toml` signs off both cells with parasitics "c".
DRC is clean in the kit's deck, LVS matches 8 devices and 7 ports of the
bitcell and 128 devices and 37 ports of the column, and extraction adds
5.81 fF of wiring to the bitcell and 76.37 fF to the column. The figures of
the rw, margin and port benches on the extracted netlists are given in the
following table beside those of the schematic (Sections 3 and 4). The
extracted figures come from `signoff run signoff/column.toml` at 4f8fe45.

| Corner | rw.errors, schematic / extracted | Read SNM (mV) | Write margin (mV) | IU (nA) | Input at 0 V (% of IU) | q at 0 (% of IU) | VIN (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0 / 0 | 227.7 / 227.7 | 401.6 / 401.3 | 103.04 / 103.04 | 0.026 / 0.026 | 0.0019 / 0.0019 | 353.2 / 353.2 |
| ss_hot | 0 / 0 | 224.0 / 224.0 | 401.9 / 401.5 | 102.24 / 102.24 | 0.208 / 0.208 | 0.0143 / 0.0142 | 384.6 / 384.6 |
| ff_cold | 0 / 0 | 223.4 / 223.3 | 410.3 / 410.1 | 104.13 / 104.13 | 0.0076 / 0.0075 | 0.0005 / 0.0005 | 311.5 / 311.5 |
| sf | 0 / 0 | 255.5 / 255.5 | 337.5 / 337.2 | 102.58 / 102.58 | 0.0098 / 0.0098 | 0.0004 / 0.0004 | 384.7 / 384.7 |
| fs | 0 / 0 | 201.2 / 201.2 | 463.0 / 462.7 | 103.51 / 103.51 | 0.070 / 0.070 | 0.0059 / 0.0059 | 321.8 / 321.8 |

The port bench holds every terminal with an ideal source and reads DC
currents, so the wiring capacitance cannot move its figures. The margins
move by 0.4 mV at most, from the drawn diffusion areas. Over 40 mismatch
samples at tt the extracted port reads a sigma over mean of 3.04 %, against
3.27 % on the schematic; the two draws differ because the extracted devices
carry other instance names, and both lie within the sampling spread of 40
samples (about 11 % of the sigma).

The margin cells were moved out of the rw transient into the margins bench,
and the read_snm and write_margin rows now read that bench. With the margin
cells beside the extracted column, ngspice cut its time step to 6e-21 s and
stopped at tt and ff_cold with the trapezoidal rule, and at sf and fs with
Gear integration, each time at a different node and instant. The column
alone then ran to the end at every corner with Gear integration, but the
planted fault stopped at sf after 22 ns. Both decks now set Gear integration
and rshunt = 1e15 Ohm, which gives every node a path of 1 fA per volt, 1e-8
of IU, and with them the column, the fault and the margin cells run to the
end at every corner (design review, finding B2).

## 8 Read-out

### 8.1 Schematic

cells/cim_readout.spice is rendered by `make column` from the [readout]
table of design/column.toml and betony/column/cim_readout.spice.j2, through
the same renderer as the bitcell. It holds the parts given in the following
table.

| Part | Devices | W/L (um) | Connection |
|---|---|---|---|
| column | cim_column | | word lines, bitlines and cl from the pins; input lines line0 to line15 |
| row driver, pass | MDP0 to MDP15 | 0.3/0.13 | VIN (the iu pin) to the row's line, gate the input bit |
| row driver, pull-down | MDG0 to MDG15 | 0.3/0.13 | line to vss, gate the inverted bit |
| bit inverter | MBN0 to MBN15, MBP0 to MBP15 | 0.3/0.13 each | from vdd, one per row |
| replica | MRI_R0 to MRI_R15, MRQ_R0 to MRQ_R15 | 16 x 0.2/0.5 in series and 0.2/0.13, the bitcell's read port | input device diode-connected on VIN, select gate at vdd |
| VIN capacitor | CVIN, one cap_cmim | 26/26 | VIN to vss, 1.02 pF at cap_typ |
| DDCC | the ddcc cell (cells/ddcc.spice) | | y1 = y2 = y3 = vref, x on cl, z out |
| integrator | CINT, four cap_cmim | 26/26 each | z to vss, 4.07 pF at cap_typ |
| reset switch | MSN and MSP | 0.5/0.5 each | z to vrst, gates rst and its inverse |
| rst inverter | MTN and MTP | 0.3/0.13 each | from vdd |

The pins are vdd, vss, vref, vrst, rst, iu, ibias, bit[0] to bit[15],
wl[0] to wl[15], bl, blb and z, in that order. The iu pin is the VIN node:
the replica takes the 16 IU that flow into it. The reset switch is 0.5 um
long, so that its off current at z up to 0.8 V stays small beside IU. The
capacitance of a cap_cmim unit is 1.5 fF/um2 times 676 um2 plus 0.04 fF/um
times its 104 um of edge, 1.018 pF, from the kit's model card at cap_typ.

signoff/column.toml lists the DDCC's schematic beside the read-out's own,
because the read-out places the DDCC's cell. The layout is described in
Section 8.8.

### 8.2 Benches

betony/column/dot_bench.py writes benches/column/dot.sp and
benches/column/dotmc.sp from the timing of architecture Section 6.3 and the
patterns of Section 4 (`make rw-deck`). The operating point holds the ones
pattern with every input on and rst high. In the dot bench every pattern is
written through the word lines and bitlines in two slots of 10 ns, every row
cleared at once with bl low and then the rows that hold 1 set at once with
bl high; the rw bench writes row by row, because its reads need it, and 128
row writes took three quarters of the dot transient's 250 s at tt in a trial.
The bitlines are driven through 200 Ohm with 20 fF, as in rw.sp. The ones
pattern then takes 0 to 16 inputs in the order 0, 16, 1, 2 to 15, so that
sixteen lines rise together at the start of the second integration, and
every other pattern takes the all-one vector. Each integration switches the
inputs as rst rises, holds rst for 0.5 us, integrates for 1 us and samples
z as rst rises again, so every integration switches at the latest instant
the timing allows. The deck ends with 4 us in the operating point's state.

The first conversion must start no sooner than the DDCC's start-up time
after the supply reaches 1.2 V, and the start-up runs of the design review
(Section 3) settled within 10 us. A conversion started sooner after a fast
supply ramp reads low. A one-off deck on the extracted read-out, run with
`signoff sim` at tt, ss_hot and ff_cold at commit 5dad16a and not kept,
ramped vdd from 0 V to 1.2 V in 10 ns with every weight and input at 1, and
began its first 1 us integration 0.95 us after the ramp. Its first
conversion read 26 mV, 21 mV and 41 mV below the later ones, its second
0.1 mV to 0.5 mV below, and its third within 0.02 mV.

betony/column/dot_check.py reads z, VIN and the sixteen lines and prints
error_lsb, monotone and lsb_mv through the endpoint-line arithmetic of
betony/column/dot.py (which fails on an LSB of zero or below), vin_error_mv
(VIN at every fall of rst against its operating-point value) and
line_error_mv (the lines against VIN at the fall of rst after all sixteen
rose). It also prints spread_lsb, the largest spread among the samples of
equal dot product in LSB, because the mean at each end of the line halves
the distance of a pattern that reads apart from the others. pattern_error_lsb
is the worst distance of any pattern other than the all-ones ramp from the
line through the ramp's own samples at d = 0 and d = 16, in the ramp's unit
step, and each such pattern's signed distance is printed beside it (for
example zeros_lsb, all-zero weights with every input on). charge_error_pct
compares the full-scale read's charge with the DC column current
(Section 8.6.1). The deck prints energy_pj, the energy drawn from vdd, from the
replica current into iu and from the sixteen input-bit drivers over the
reset and integration of the all-ones read at d = 16, energy_ibias_pj, that
of the DDCC's bias current, and hold_error_pct, the current through the
closed reset switch at the end of the hold against the operating point. The
dotmc deck runs the all-ones ramp alone, with the ones set up by the
operating point, and the same post script prints dotmc.error_lsb. Both decks
take iu and ibias as parameters, so that the crossings can move them.

### 8.3 Figures on the schematic

The figures of the dot bench on the schematic of the read-out are given in
the following table (`signoff run signoff/column.toml` at 0047f2d, with the
column's other rows on the extracted column). The energy per one-bit
multiply-accumulate is the full-scale read's energy over 16.

| Corner | error_lsb | monotone | lsb_mv | vin_error_mv | line_error_mv | hold_error_pct | energy_pj | per MAC (pJ) | energy_ibias_pj |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.0440 | 1 | 24.136 | 0.086 | 0.00014 | 2.4e-5 | 26.71 | 1.67 | 0.61 |
| ss_hot | 0.0345 | 1 | 22.610 | 0.689 | 0.00107 | 4.7e-5 | 26.63 | 1.66 | 0.66 |
| ff_cold | 0.0716 | 1 | 26.168 | 0.019 | 0.00003 | 1.7e-6 | 26.85 | 1.68 | 0.57 |
| sf | 0.0440 | 1 | 24.091 | 0.095 | 0.00017 | 3.4e-5 | 26.70 | 1.67 | 0.64 |
| fs | 0.0452 | 1 | 24.190 | 0.081 | 0.00014 | 1.9e-5 | 26.73 | 1.67 | 0.59 |

dot_error (0.044 LSB against 0.5) and monotone are met at tt, the stretch
rows at every corner (0.072 LSB at worst, ff_cold), and the own rows
vin_error (0.69 mV at worst, ss_hot, against 1 mV), line_error and
hold_error (against 0.3 %) at the five corners. The LSB follows cint, whose
cap_cmim corner is wcs at ss_hot and bcs at ff_cold. At ff_cold the
operating point converged only through ngspice's transient fallback, as
the run notes; the hold figure there compares with that point. The energy
is almost all the DDCC's quiescent current from vdd: 14.5 uA at tt, or
26.1 pJ over the 1.5 us of a read.

The dot transient took 108 s at tt and 114 s at ff_cold on one core, and a
dotmc sample about 53 s. These are the figures of the schematic before the
layout; those of the extracted read-out are given in Section 8.9.

### 8.4 Mismatch

Over 40 mismatch samples at tt the dotmc bench reads 0.192 LSB mean plus
3 sigma (row dot_error_mc, against 0.5 LSB), in the same run. The numerical
model of Section 2 (`python3 -m betony.column.dot 0.0327`), which draws each
cell's unit current with the port bench's sigma over mean on the schematic
(3.27 %) and applies the bench's arithmetic, predicts the figures in the
following table.

| Source | Mean plus 3 sigma (LSB) |
|---|---|
| dotmc, 40 samples of the read-out | 0.192 |
| model, 40 draws at 3.27 % | 0.188 |
| model, 4000 draws at 3.27 % | 0.195 |
| model, 4000 draws at 3.04 % (the extracted port) | 0.182 |

The model and the simulation agree within 2 %. The port bench's sigma
includes the replica's own mismatch, which is common to the column and
which the endpoint line removes, so the model at 3.27 % leans high by the
square root of 1 + 1/16, about 3 %; the mismatch of the DDCC, cint and the
drivers adds what the model leaves out. Both terms are small beside the
scatter of a 40-sample estimate. The model was fitted on nothing: its only
input is the port bench's sigma.

### 8.5 Hand checks

Unit step. With IU = 103.04 nA (port bench at tt) and cint = 4 x 1.018 pF,
16 IU x 1 us / cint is 404.9 mV, and 16 x dot.lsb_mv is 386.2 mV, 4.6 %
lower. A DC sweep of the current through the closed reset switch with
sixteen inputs on read 1.765 uA at z = 0.41 V and 1.498 uA at 0.83 V, an
output resistance of 1.58 MOhm at z. Against cint it makes a time constant
of 6.43 us, and over 1 us the integrated step falls by (1 - exp(-1/6.43)) x
6.43, a factor of 0.927, to 375.3 mV by hand, 2.9 % below the bench. The
droop is the same fraction at every dot product, so the endpoint line takes
it as gain.

End of range. z ran from 0.425 V at d = 0 to 0.811 V at d = 16 at tt and to
0.851 V at ff_cold. In the same DC sweep at tt, M10 had 0.367 V across it
at z = 0.83 V against its saturation voltage of 0.126 V, and M12 0.41 V at
z = 0.41 V against 0.214 V, so both stay in saturation over the range with
about 0.2 V to spare; M10 would leave it near z = 1.07 V.

Energy. The supply current at the operating point, 14.49 uA, times 1.2 V
and 1.5 us is 26.1 pJ, and the replica's 1.6 uA at VIN = 0.35 V adds
0.84 pJ, 26.9 pJ by hand against 26.71 pJ from the bench at tt.

### 8.6 Solver tolerances

The dot deck at tt was run once more with the kit's default reltol, abstol
and chgtol (Gear integration kept). It read error_lsb = 9.6 LSB, monotone =
0 and lsb_mv = 21.17, so the tolerances of finding C2 decide the dot rows.
The hold figure read 2.5e-5 % in that run, as with the tight tolerances:
the held state returns to its operating point whatever the tolerances, and
the error lies in the charge integrated while the lines switch. The hold
row therefore does not show the drift it was written for; the dot rows do.
This is listed as miss:column:hold_drift_check and as finding B4 of the
design review. With the rshunt of rw.sp the decks stalled at ff_cold
(finding B3), so the dot decks leave it out.

The tolerance study of Section 5 did not reproduce the 9.6 LSB. The same
deck with the kit's defaults and Gear integration read 0.0432 LSB at tt,
within 0.001 LSB of the C2 run, and the deck of that earlier trial was not
kept. With trapezoidal integration at the kit's defaults the deck read
error_lsb = 0.0436 LSB, line_error = 0.33 mV and hold_error = 8.5 % at tt,
so the hold row does see the drift of that integration method.

### 8.6.1 Charge of the full-scale read

dot.charge_error_pct compares the charge of the full-scale read (the ones
pattern with every input on, the operating point's state) on z with the DC
column current of the same state. The transient's charge is the capacitance
at z times the rise of z over the 1 us of integration. After the transient
the deck sets vrst below z's start, middle and end by the switch's drop at
the operating point and takes an operating point at each, which gives the
column current at three levels of z. The current, linear between them, is
integrated over the transient's own z(t). One ac analysis at 1 kHz with 1 A
into z and rst high gives the capacitance at z as imag(1/v(z)) / (2 pi f),
flat to 1e-7 from 100 Hz to 10 kHz, and cint with the wiring and junctions
of the extracted netlist. The figure is the difference of the two charges
in percent of the DC one, and the own row charge_error holds it to 1 % at
every corner, since one part in 100 of the full-scale charge is 0.16 LSB.

On the tree of cf5e254 (`signoff sim signoff/column.toml dot --corner tt`)
the extracted read-out read 0.405 % at tt (1.59972 pC on z against
1.60623 pC, with 4.333 pF at z), and 0.047 % on the schematic. The extracted
figure is larger because the fall of rst couples a dip of up to 4.9 mV onto
VIN through the wiring of iu beside the rst rail (Section 8.9), and the
column current is lower while VIN recovers during the integration.
vin_error samples VIN just before that edge and does not see the dip, which
this row holds.

By hand, the two end points of the operating points give an output
resistance at z of 1.598 MOhm and a time constant of 6.93 us with 4.333 pF.
1.723 uA times 6.93 us times (1 - exp(-1/6.93)) is 1.6044 pC against the
script's 1.6062 pC, which takes the curvature of the middle point as well.

The dot deck at tt was run again under three loose solver sets with
betony.column.tolerance_study (sets kit, reltol2 and trap, on the tree of
cf5e254, extracted), as given in the following table.

| Set | Time points | charge_error_pct | error_lsb | hold_error_pct |
|---|---|---|---|---|
| deck (reltol 1e-4, abstol and chgtol of finding C2) | 16,444 | 0.405 | 0.0399 | 4.1e-5 |
| kit's reltol, abstol and chgtol | 2,239 | 0.407 | 0.0390 | 4.1e-5 |
| reltol 1e-2 | 1,960 | 0.407 | 0.0380 | 4.2e-5 |
| kit's tolerances, trapezoidal integration | 2,087 | 0.392 | 0.0396 | 2.69 |

None of the three sets made the transient drift. The dot error stayed
within 0.002 LSB of the deck's, and only the hold figure moved, under
trapezoidal integration. The deck's maximum step of 50 ns keeps even the
loose sets accurate on this read-out. The 9.6 LSB trial of finding C2
therefore stays unreproduced, and the charge check stands with this record
of three runs in place of a drift it caught.

### 8.7 Crossings

This section records the read-out with the single input gate and the first
release's DDCC. Section 6 gives the crossings of the design at 1da9d16.

The crossings of architecture Section 2 were run on the read-out with its
shortest bench, the dot bench, first on the schematic (`signoff sim
signoff/column_crossings.toml dot --schematic --samples 0 --corner ...` at
0047f2d) and then on the extracted read-out (`make crossings`, which runs
`signoff run signoff/column_crossings.toml --only spec` with every column
bench, on the tree of 2197197). ibias at 0.8 uA and 1.2 uA is added as the
corners tt_ibias_low and tt_ibias_high. Every dot row holds at every
crossing, schematic and extracted, as given in the following table. The
spread is the largest distance among samples of equal dot product, which
the schematic run did not yet print.

| Crossing | error_lsb, schematic | extracted | monotone, schematic | extracted | lsb_mv, schematic | extracted | vin_error_mv, schematic | extracted | energy_pj, schematic | extracted | spread_lsb, extracted |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold (mos_ss, -40 C) | 0.049 | 0.041 | 1 | 1 | 21.72 | 20.70 | 0.033 | 0.072 | 26.63 | 26.57 | 0.003 |
| ff_hot (mos_ff, 125 C) | 0.213 | 0.215 | 1 | 1 | 26.48 | 24.98 | 0.362 | 0.496 | 27.09 | 27.02 | 0.429 |
| ff_hot_low (mos_ff, 125 C, 1.08 V) | 0.214 | 0.216 | 1 | 1 | 26.49 | 25.03 | 0.341 | 0.456 | 24.33 | 24.27 | 0.432 |
| tt_low (1.08 V) | 0.070 | 0.058 | 1 | 1 | 24.23 | 23.03 | 0.114 | 0.154 | 24.10 | 24.05 | 0.006 |
| ss_hot_low (mos_ss, 125 C, 1.08 V) | 0.050 | 0.043 | 1 | 1 | 22.90 | 21.85 | 0.707 | 0.890 | 24.04 | 23.98 | 0.030 |
| ss_hot_cap_bcs | 0.042 | 0.034 | 1 | 1 | 27.00 | 25.48 | 0.397 | 0.592 | 26.62 | 26.54 | 0.037 |
| ff_cold_cap_wcs | 0.051 | 0.042 | 1 | 1 | 21.95 | 20.91 | 0.026 | 0.050 | 26.87 | 26.81 | 0.001 |
| tt_iu_low (80 nA) | 0.030 | 0.024 | 1 | 1 | 19.45 | 18.42 | 0.194 | 0.300 | 25.37 | 25.32 | 0.005 |
| tt_iu_high (120 nA) | 0.063 | 0.051 | 1 | 1 | 28.77 | 27.32 | 0.035 | 0.085 | 28.06 | 27.99 | 0.004 |
| tt_ibias_low (0.8 uA) | 0.045 | 0.037 | 1 | 1 | 24.40 | 23.13 | 0.088 | 0.148 | 22.79 | 22.73 | 0.008 |
| tt_ibias_high (1.2 uA) | 0.044 | 0.035 | 1 | 1 | 23.89 | 22.67 | 0.086 | 0.156 | 30.62 | 30.56 | 0.003 |

The worst error, 0.216 LSB extracted (0.214 LSB on the schematic) at
mos_ff, 125 C and 1.08 V, comes from the off current of the ports whose
input is low (3.4 % of IU there, Section 6): the checker and half patterns
at d = 8 carry eight such ports, which the all-ones ramp does not. The same
cause sets the spread of 0.43 LSB at mos_ff and 125 C, against at most
0.04 LSB elsewhere. The unit step falls by 4 % to 6 % after extraction at
every crossing, as at the corners (Section 8.9), and vin_error rises at the
hot crossings, to 0.89 mV at mos_ss, 125 C and 1.08 V, within its 1 mV.
line_error stays below 0.006 mV and hold_error below 1.1e-3 % at every
crossing. At ss_cold (mos_ss, -40 C) and tt the bench's initial operating
point converged only through ngspice's fallbacks (source stepping at tt, the
transient operating point at ss_cold), which signoff notes. Every cell is
written before it is read, so the latches' starting state does not enter the
figures. No crossing row was added, since only port_off_input and port_unit
miss at a crossing (Section 6).

### 8.8 Layout

betony/column/readout_layout.py draws cim_readout from design/column.toml
with klayout.db, and `make column` writes build/gds/cim_readout.gds. The
column is drawn by the same code as cim_column, and the DDCC's cell is read
from build/gds/ddcc.gds and placed as drawn, with its guard rings. The parts
lie as given in the following table, with x running from the row drivers
towards the DDCC and y from the drivers' bottom edge (commit 1da9d16, with
the DDCC of its area revision, DDCC design note, Section 13).

| Part | Lower left (um) | Size (um) | Drawing |
|---|---|---|---|
| row drivers | 0, 0 | 4.735 by 29.90 | one driver beside each row at the bitcell's pitch, tie rows beside the column's |
| cim_column | 4.735, 0 | 16.74 by 29.90 | Section 7.2 |
| replica | 23.475, 0 | 13.545 by 29.90 | sixteen read ports stacked as the column's rows |
| reset switch | 40.695, 4.00 | 18.97 by 8.51 | MTN and MSN in a substrate ring, MTP and MSP in a well ring beside it |
| VIN capacitor | 0, 21.25 | 27.2 by 27.2 | one cap_cmim unit over the drivers and the column |
| cint | 32.2, 0 | 53.8 by 53.8 | four units in two rows over the replica and the reset switch |
| DDCC | 91.0, -5.31 | 84.26 by 51.76 | the ddcc cell |

The read-out is 175.26 um by 59.11 um, 10,359.6 um2 in `signoff run
signoff/column.toml` at 1da9d16, against 500.53 um2 for cim_column and
4,361.3 um2 for the DDCC. With the first release's DDCC, 176.0 um by
43.68 um, it was 267.0 um by 53.8 um, 14,364.6 um2 (c8c0a0c). The
capacitors lie over the periphery, so the part of the outline beside the
DDCC is set by the two capacitors side by side, 86.0 um wide with their
gap, and the DDCC, now taller than the drivers' rows, reaches 5.31 um
below them.

Each row driver stands on the input pin's height in the logic style of the
bitcell. MBP lies in a well band that runs through every row and tie row,
and MBN, MDG and MDP share one NMOS strip, bitb in the middle. The input bit
enters on Metal1 at the driver's left edge and reaches the three gates it
drives on a lane below the strips; bitb and the line run on a lane above
them, and the line drops to the input pin's height at the driver's right
edge. A Metal1 joint drawn in the top cell carries each line onto the
column's input pin, and carries the label line0 to line15, so that the
benches can probe the lines of a faulty layout too. The drivers' tie rows
hold a well tie in the band and a substrate tie that meets the column's own.

A replica port is the bitcell's read port, drawn by the same function, with
Metal1 from its input gate to its drain (the diode on iu) and its select
gate on vdd. The replica's tie rows are substrate ties alone, since it has
no PMOS.

vdd, vss, iu, cl and the DDCC's ports run on Metal4 rails at the heights
of the DDCC's port pads, from the left edge, where each carries its pin
label, to the pads. iu, rst and vrst take free heights between the z and
ibias pads. The Metal2 lines of the drivers, the column and the replica rise
past the blocks' top edge to their rails through Via2 and Via3, and the
reset switch's pads reach theirs on Metal3 risers. The bottom plates of both
capacitors take Via4 cuts from the vss rail under them, and each top plate
reaches a Metal5 island on its rail, iu between the capacitors and z between
cint and the DDCC. y1, y2 and y3 meet on Metal3 at the DDCC's pads, and the
vref rail leaves from y1. Every port of Section 8.1 is labelled in the top
cell, the supplies, references and z on their rails, the input bits and
word lines on Metal1 at the column's edges, and bl and blb on their Metal2
lines at the column's top edge.

tests/test_readout_layout.py checks the drawing. Every gate outside the
DDCC has the W and L of a device of the rendered schematic, each finger
once, and the five capacitor units are 26 um square. Every port and every
line is labelled once on a shape of its own metal, the DDCC's cell is
placed once and equals build/gds/ddcc.gds layer by layer, and a missing or
garbled sizing file, a sizing the drawing cannot take, a missing DDCC and a
DDCC without port pads each make the generator fail.

### 8.9 Figures after extraction

This section records the design with the single 0.2/10 um input gate and
the first release's DDCC. Section 8.10 gives the figures of the design that
followed. `signoff run signoff/column.toml` at 20d4e45 reads SIGNOFF PASS. DRC of
cim_readout is clean in the kit's deck, LVS matches 321 devices and 42
ports, and extraction with parasitics "c" adds 1215 fF of wiring. The rw,
dot and dotmc benches run on the extracted netlists, and both planted faults
are caught: dead_read_port reads dot.error_lsb = 1.00 LSB at tt against
0.5, and read_unstable 70 wrong bits at fs and ff_cold. Every row of the
column configuration is given in the following table at its worst corner,
on the schematic (`signoff sim signoff/column.toml port rw margins dot dotmc
--schematic` at 20d4e45) and after extraction (the sign-off run).

| Row | Limit | Schematic (corner) | Extracted (corner) | Difference |
|---|---|---|---|---|
| write_read (bits) | at most 0 | 0 (all) | 0 (all) | 0 |
| read_stable (bits) | at most 0 | 0 (fs, ff_cold) | 0 (fs, ff_cold) | 0 |
| monotone | at least 1 | 1 (tt) | 1 (tt) | 0 |
| monotone_corners, stretch | at least 1 | 1 (all) | 1 (all) | 0 |
| dot_error (LSB) | at most 0.5 | 0.0436 (tt) | 0.0353 (tt) | -0.0083 |
| dot_error_corners, stretch (LSB) | at most 0.5 | 0.0714 (ff_cold) | 0.0574 (ff_cold) | -0.0140 |
| dot_error_mc (LSB) | at most 0.5 | 0.1919 (tt, 40 samples) | 0.1937 (tt, 40 samples) | +0.0018 |
| vin_error (mV) | at most 1 | 0.661 (ss_hot) | 0.902 (ss_hot) | +0.241 |
| line_error (mV) | at most 1 | 0.00103 (ss_hot) | 0.00138 (ss_hot) | +0.00035 |
| hold_error (%) | at most 0.3 | 4.8e-5 (ss_hot) | 1.0e-3 (tt) | +9.7e-4 |
| port_unit (nA) | 90 to 110 | 104.13 (ff_cold) | 104.13 (ff_cold) | 0 |
| port_off_input (%) | at most 1 | 0.2082 (ss_hot) | 0.2082 (ss_hot) | 0 |
| port_off_weight (%) | at most 1 | 0.01431 (ss_hot) | 0.01424 (ss_hot) | -0.00007 |
| crossing_port_off_input_ff_hot, stretch (%) | at most 1 | 3.373 (mos_ff, 125 C) | 3.373 (mos_ff, 125 C) | 0 |
| port_sigma | at most 0.05 | 0.0327 (tt) | 0.0304 (tt) | -0.0023 |
| read_snm (mV) | at least 100 | 201.24 (fs) | 201.21 (fs) | -0.03 |
| write_margin (mV) | at least 160 | 337.51 (sf) | 337.21 (sf) | -0.30 |

The unit step falls from 24.14 mV to 22.90 mV at tt, 5.1 %, because cint
takes the charge beside the wiring of z (159 fF against 4.07 pF, 3.8 % by
hand) and the drain junctions on z that the extracted devices carry and the
schematic's do not. dot_error falls from 0.044 LSB to 0.035 LSB at tt; the
cause of that fall was not analysed. dot.spread_lsb reads 0.041 LSB at worst
(ss_hot). The port, margin and rw figures move as in Section 7.3, and
port_sigma again differs by the draw, since the instance names differ.

vin_error rises by a third, to 0.90 mV at ss_hot against 1 mV, the closest
any row comes to its limit. A rising line now draws the charge of its
driver's and its read port's drain junctions and of 2.55 fF of wiring from
VIN as well as the input gate's. The extracted iu net couples 5.0 fF to
the rst rail and 5.9 fF to the z rail, which run beside it. A trial with
iu moved two rail heights away from both (couplings under 1 fF) read
0.98 mV at ss_hot, because the rising edge of rst had been lifting VIN
against the lines' pull at the start of reset, so the first rail order was
kept. hold_error rises to 1.0e-3 % at tt, 300 times below its limit.

The DRC, LVS and extraction of cim_readout take under 10 s. With seven jobs
the spec took 247 s and the two faults 126 s.

The same rows on the extracted read-out at the sixteen conditions of
signoff/column_crossings.toml (`signoff run signoff/column_crossings.toml
--only spec` at 20d4e45, the layout of the sign-off run) are all met.
vin_error reads 0.90 mV at worst (ss_hot), dot_error_corners 0.216 LSB
(mos_ff, 125 C, 1.08 V), line_error 0.0056 mV and hold_error 1.0e-3 %, and
only port_off_input and port_unit miss, as before.

### 8.10 Figures with the chain input and the revised DDCC

`signoff run signoff/column.toml` at 1da9d16, with the read port's input
device of sixteen series gates (Section 6.2) and the DDCC of its area
revision (DDCC design note, Section 13), reads SIGNOFF PASS. DRC of
cim_readout is clean in the kit's deck, LVS matches 809 devices and 42
ports, and extraction adds 881 fF of wiring. Both planted faults are
caught: dead_read_port reads dot.error_lsb = 1.00 LSB at tt against 0.5,
and read_unstable 70 wrong bits at fs and ff_cold. The spec took 2,244 s and
the faults 432 s, with six cores shared among three other runs. Every row is
given in the following table at its worst corner after extraction, beside
the run at 20d4e45 of Section 8.9.

| Row | Limit | 20d4e45 (corner) | 1da9d16 (corner) |
|---|---|---|---|
| write_read (bits) | at most 0 | 0 (all) | 0 (all) |
| read_stable (bits) | at most 0 | 0 (fs, ff_cold) | 0 (fs, ff_cold) |
| monotone | at least 1 | 1 (tt) | 1 (tt) |
| monotone_corners, stretch | at least 1 | 1 (all) | 1 (all) |
| dot_error (LSB) | at most 0.5 | 0.0353 (tt) | 0.0765 (tt) |
| dot_error_corners, stretch (LSB) | at most 0.5 | 0.0574 (ff_cold) | 0.1110 (ff_cold) |
| dot_error_mc (LSB) | at most 0.5 | 0.1937 (tt, 40 samples) | 0.2562 (tt, 40 samples) |
| pattern_error (LSB) | at most 0.5 | not built | 0.0803 (tt) |
| pattern_error_corners, stretch (LSB) | at most 0.5 | not built | 0.1142 (ff_cold) |
| vin_error (mV) | at most 1 | 0.902 (ss_hot) | 0.550 (ss_hot) |
| line_error (mV) | at most 1 | 0.00138 (ss_hot) | 0.00153 (ss_hot) |
| hold_error (%) | at most 0.3 | 1.0e-3 (tt) | 1.8e-5 (ff_cold) |
| charge_error (%) | at most 1 | not built | 0.440 (ss_hot) |
| port_unit (nA) | 90 to 110 | 104.13 (ff_cold) | 100.76 (ff_cold) |
| port_iu_ratio | 0.9 to 1.1 | not built | 1.0076 (ff_cold) |
| port_off_input (%) | at most 1 | 0.2082 (ss_hot) | 0.0143 (ss_hot) |
| port_off_weight (%) | at most 1 | 0.01424 (ss_hot) | 0.0158 (ss_hot) |
| crossing_port_off_input_ff_hot (%) | at most 1 | 3.373 (mos_ff, 125 C) | 0.634 (mos_ff, 125 C) |
| port_sigma | at most 0.05 | 0.0304 (tt) | 0.0363 (tt) |
| read_snm (mV) | at least 100 | 201.21 (fs) | 201.24 (fs) |
| write_margin (mV) | at least 160 | 337.21 (sf) | 337.22 (sf) |

The figures of the dot bench at the five corners are given in the following
table from the same run. cz is the capacitance at z that the charge check
measures.

| Corner | error_lsb | pattern_error_lsb | zeros_lsb | spread_lsb | lsb_mv | vin_error_mv | charge_error_pct | cz (pF) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.0765 | 0.0803 | 0.0155 | 0.0163 | 22.42 | 0.252 | 0.366 | 4.248 |
| ss_hot | 0.0562 | 0.0608 | 0.0187 | 0.0217 | 21.28 | 0.550 | 0.440 | 4.655 |
| ff_cold | 0.1110 | 0.1142 | 0.0128 | 0.0129 | 23.91 | 0.161 | 0.300 | 3.841 |
| sf | 0.0758 | 0.0796 | 0.0153 | 0.0162 | 22.45 | 0.251 | 0.364 | 4.248 |
| fs | 0.0770 | 0.0809 | 0.0158 | 0.0160 | 22.41 | 0.253 | 0.370 | 4.248 |

The off current of the ports whose input is low has fallen to 0.63 % of IU
at its worst condition, so the patterns other than the ramp now read within
0.004 LSB of the ramp's own error at every corner, and zeros_lsb, all-zero
weights with every input on, reads at most 0.019 LSB. The ramp's error at
tt has doubled against 20d4e45 (0.0765 LSB against 0.0353 LSB), at every
corner alike. Between the two runs both the read port and the DDCC changed,
and the DDCC's rz at tt fell from 1.96 MOhm to 1.60 MOhm (DDCC datasheet),
so the current that z loses through the conveyor's output conductance over
its swing grew. Which of the changes accounts for the rest was not
analysed. cz reads 4.248 pF at tt against 4.333 pF with the first release's
DDCC (cf5e254, Section 8.6.1). vin_error fell from 0.90 mV to 0.55 mV at
ss_hot, because the chain draws the single gate's charge from VIN at a
higher gm/ID (Section 6.2).

## 9 Open items

- The hold figure and the charge check (Section 8.6.1) have not been shown
  to catch a solver drift, because none of the three loose solver sets
  tried made the transient drift.
- The fall of rst couples a dip onto VIN through the wiring of iu, which
  charge_error sees (0.44 % at ss_hot at 1da9d16) and vin_error, sampled just
  before that edge, does not. vin_error reads 0.55 mV at ss_hot after
  extraction, against 1 mV (Section 8.10).
- The ramp's error doubled to 0.0765 LSB at tt between 20d4e45 and 1da9d16,
  with the chain input and the revised DDCC, and 0.016 LSB of the zeros
  pattern at tt has no cause named (Sections 6.3 and 8.10).
- The hand sigma of Section 2 reads 3.44 % against 3.63 % for the chain of
  the design, but 4.24 % against 5.38 % for the 20 x 0.2/0.3 um chain of
  attempt 3 (Section 6.2), so it reads low for chains of shorter gates.
- The klayout-pex cross-check (extraction cross-check, Section 3) was made
  on the layout with the single gate and the first release's DDCC, and was
  not run again on the layout of 1da9d16.
- The chain makes the rw, dot and dotmc decks several times slower. CI
  took 65.2 minutes on two cores at 1da9d16 and, with the solver sets of
  Section 5.3, 36.6 minutes at 14a7ae4, with the column's sign-off at 32.6
  minutes against its 25-minute target (CI budget, Sections 1.2 and 1.3).
- rw.sp no longer holds the fault's sense margin within 5 mV of the c2 run
  (Section 5.3).
