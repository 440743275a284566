.. =============================================================================
.. design_review.rst  findings of the plan reviews and how each is closed
.. =============================================================================

==============================
betony-conveyor design review
==============================

The betony-conveyor DDCC and its 16-row compute-in-memory column read-out were
planned in the architecture before any design work. The tables below hold the
findings of the plan review (R1 to R9), of a second review of the plan
(S1 and S2), of a review of the replica cascode bias (V1 to V5), of a
review of the extracted DDCC (E1), of the column review (C1 to C3, and
B1 to B4 from the column's own benches), of the review of the remaining steps
at limits, errors and mode changes (L1 to L5) and of the review of the next
release (N1 to N5), with the rows that the area revision's attempts missed
(D1 and D2). Each finding names the case that fails, its severity, the
change made to the plan, and the run that closes it. A finding is closed when
the run named in its row passes, and an open finding says what is missing.
Step numbers refer to the order of work in the architecture, Section 11.

---------------------------------
1 Findings of the plan review
---------------------------------

The fixes for the nine findings of the plan review are carried in the
architecture. The findings and their status are given in the following table.

.. list-table:: Plan review findings
   :header-rows: 1
   :widths: 12 7 30 27 20 16

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1 Integrator output moves the wrong way
     - high
     - At full scale the column sinks 1.6 uA from X. M9 and M10 then carry
       1.6 uA more than M12 sinks, and z climbs from the former vrst of 0.9 V
       until M10 leaves saturation near 1.1 V. Dot products above about 8 read
       alike, and the bench formulas, written for a falling z, return a
       negative LSB.
     - vrst is lowered to 0.4 V, which keeps z between 0.4 V and 0.8 V.
       LSB = (V16 - V0)/16, and the bench fails on an LSB of zero or below.
       The result is monotone when the highest voltage at d lies below the
       lowest at d + 1 (architecture, Sections 6.3 and 6.4).
     - Dot bench at tt, with ``dot.lsb_mv`` times 16 compared against the
       hand figure 1.6 uA x 1 us / 4 pF = 0.4 V.
     - Closed after extraction. ``signoff run signoff/column.toml`` at
       20d4e45 reads monotone = 1 at every corner, dot_error 0.0353 LSB and
       ``dot.lsb_mv`` 22.90 mV at tt, so 16 x ``dot.lsb_mv`` is 366.4 mV
       against 404.9 mV by hand. The hand figure leaves out the droop through
       the 1.58 MOhm at z and the charge that the wiring and drain junctions
       on z take beside cint (column design note, Sections 8.5 and 8.9). On
       the schematic at 0047f2d z rose from 0.425 V at d = 0 to 0.811 V at
       d = 16 at tt, with M10 and M12 in saturation over that range.
   * - R2 Primitives configuration without a specification row
     - high
     - The spec check of ``signoff`` rejects an analog configuration that has
       no ``[[spec]]`` row, and ``primitives:spec`` was not on the locked
       pending list. The primitives configuration would have failed at each
       landing from step 1.
     - Primitive benches and three binding rows (``pair_match``,
       ``mirror_ratio``, ``cmim_value``) in the locked primitives limits
       table, each with a pending row until its bench exists (architecture,
       Section 4.2).
     - ``signoff run signoff/primitives.toml`` in CI, ending OPEN or PASS from
       step 1.
     - Closed in step 1. The configuration carries the three locked rows and
       runs its spec group from step 1. ``pair_match`` is held by the pair
       bench (``benches/primitives/pair.sp``) on the extracted pair cases at
       five corners, and ``mirror_ratio`` and ``cmim_value`` by the mirror
       and cap benches from step 3. ``signoff run signoff/primitives.toml``
       ended SIGNOFF PASS at b7b3d96, and again in the CI run on a fresh
       clone of 2e01beb (CI budget, Section 1).
   * - R3 VIN collapses when the inputs switch
     - high
     - VIN came from a single diode-connected replica at IU = 100 nA. Sixteen
       rising input lines take 40 to 120 fC from it, and IU needs 0.4 to
       1.2 us to restore it, as long as the integration itself. The
       integrated charge then bends with the number of rising lines (several
       LSB at d = 16, possibly non-monotone), and each result depends on the
       previous vector.
     - The replica becomes 16 read ports fed with 16 IU and decoupled by a
       cap_cmim. Inputs change only at the start of reset, reset lasts at
       least 0.5 us, and the dot bench prints ``dot.vin_error_mv`` when rst
       falls (architecture, Sections 6.2 and 6.3).
     - A dot-bench integration that switches the inputs at the latest instant
       the timing allows, with ``dot.vin_error_mv`` below 1 mV.
     - Closed after extraction. Every integration switches its inputs as rst
       rises, 0.5 us before it falls. The own row ``vin_error`` reads
       0.902 mV at ss_hot against 1 mV in ``signoff run
       signoff/column.toml`` at 20d4e45 (0.661 mV on the schematic), and
       0.90 mV at worst in ``signoff run signoff/column_crossings.toml
       --only spec`` at the same commit (column design note, Section 8.9).
       No row of the column lies closer to its limit.
   * - R4 The M10 half-width fault cannot be drawn
     - medium
     - M9 and M10 came from a pair primitive with one width for both, and the
       bias group 1:2:2:3:3 needed four outputs from a mirror that had one.
       Halving M10 in the sizing file would either leave the layout at full
       width (LVS fails and alpha stays near 1, so the fault escapes) or
       crash the generator, which catches nothing.
     - Unit-finger primitives with a finger count per device and several
       outputs. M9 and M10 form a mirror group without a diode, the patch
       halves the finger count of M10, and its ``[[fault]]`` entry has
       ``build = "make"`` (architecture, Sections 4.2 and 5).
     - Faults check of ``signoff`` showing ``m10_half_width`` failing
       ``spec:alpha`` while ``lvs`` passes on the patched copy.
     - Closed in step 4 and held since. ``signoff run signoff/ddcc.toml`` at
       34209e8 catches ``m10_half_width`` on ``spec:alpha`` (0.49998 at
       ss_hot), and ``signoff run signoff/ddcc.toml --only lvs,drc`` on the
       patched and rebuilt copy passed both (DDCC design note, Section 10).
       The first catch was at dcc0789 (0.49996). Since step 3 ``mirror``
       takes a finger count per device, several outputs and an optional
       diode, and the grid cases ``mirror_n3`` and ``mirror_p2`` passed DRC,
       LVS and the mirror bench in ``signoff run signoff/primitives.toml`` at
       b7b3d96. ``tests/test_mirror.py`` draws the 6:3 group that the halved
       M10 gives.
   * - R5 Dropped noise term escapes, and equation (3) fails the clean design
     - medium
     - With the budgeted contributors (input 40, loads 15, output
       25 nV/sqrt(Hz)), the corrected equation (3) reads 15 % below .noise,
       and only 20 % below with the 2gm8/gm4 term removed, which passes the
       30 % check. Equation (3) of the reference paper (Noise Minimization in
       CMOS Current Mode Circuits That Employ Differential Input Stage,
       Section III) counts M3, M4, M7 and M8 only and reads 36 % low on the
       clean design.
     - The corrected total and each term (input pairs, the 2gm8/gm4 load
       term, the M9 to M12 terms of equation (5)) are compared within 30 %
       with the per-device contributions of the same .noise run. Equation (3)
       as printed in the paper is reported beside them, and its miss is
       listed with the reason (architecture, Section 8.1).
     - Noise-model test at the design point, and the ``noise_term_dropped``
       ``[[fault]]``.
     - Closed in step 5 and rerun at 34209e8. ``make check-noise`` at
       34209e8 reads the corrected equation (3) at +0.6 %, its input-pair
       term at +5.0 % and its load term at -1.4 %, the four terms of
       equation (5) within 7.3 %, and equation (3) as written at -15.0 %,
       inside the bar, so no miss is listed. On a copy with the fault's patch
       the total reads -24.0 % and the load term -100 %, and the check prints
       FAIL eq3_load (DDCC noise study, Section 2.2). ``signoff run
       signoff/ddcc.toml`` at 34209e8 catches ``noise_term_dropped`` (DDCC
       design note, Section 10). The first run was at 5ef510e.
   * - R6 Tracking error at the ends of the input range
     - high
     - At VY2 of 0.5 V or 0.7 V the two pairs sit 100 mV apart in common mode
       and the drains of M5 and M6 about 80 mV apart, while the slope of pair
       1 at 100 mV is a quarter of its value at balance. With L = 4 um tails
       the error reaches 23.6 mV at ff_cold without mismatch, and the same
       magnification brings M7, M8 and tail mismatch to about 23 mV mean plus
       3 sigma at tt.
     - Tails of L = 8 um or more, or cascoded, in strong inversion for
       current matching near 0.5 %. M7 and M8 get at least 20 um2 of gate and
       the input pairs run in moderate inversion. The binding rows are
       measured over 50 mV either side of 0.6 V, which covers the column with
       all Y inputs at vref, and the 100 mV range stays as the stretch row
       ``tracking_wide``. The limit remains 15 mV (architecture, Section 3.3).
     - Track bench at ff_cold on the schematic, the ``tracking`` row over 40
       samples at tt, and ``tracking_wide`` printed at every corner.
     - Closed in step 4 and rerun at 34209e8. After extraction ``signoff run
       signoff/ddcc.toml`` at 34209e8 reads 2.806 mV mean plus 3 sigma over
       40 samples at tt, 1.039 mV for ``tracking_corners`` at ff_cold and
       9.08 mV for ``tracking_wide``, and the crossing run of the same commit
       reads ``tracking_wide`` at 10.94 mV at mos_ss and -40 C (DDCC design
       note, Section 10). The tails are 16 um long, the replica cascode bias
       holds M1 and M4 at the drain voltage of M2 and M3, and the largest
       error lies at the ends of the VY2 sweep (9.14 mV at ff_cold on the
       schematic, Section 8).
   * - R7 Load noise budgeted 2.5 times too low
     - high
     - A 2 um / 2 um PMOS load at 2 uA contributes about 26 nV/sqrt(Hz)
       referred through a 26 uS input device, so M7 and M8 together give about
       37 nV/sqrt(Hz) against a budget of 15. The total becomes about
       56 nV/sqrt(Hz) at tt and 78 to 81 nV/sqrt(Hz) at ss_hot, on the
       80 nV/sqrt(Hz) limit.
     - The budget is held at ss_hot with 64 nV/sqrt(Hz) in total and 35 for
       the loads. The loads get a low gm over current and a large area, with
       triode source degeneration or more input current in reserve. Each
       contributor is read from per-device .noise at tt and ss_hot
       (architecture, Section 3.3).
     - Noise bench at ss_hot, with the per-device table in the report of the
       step.
     - Closed on the row, over the plan's budget. After extraction ``signoff
       run signoff/ddcc.toml`` at 34209e8 reads 65.56 nV/sqrt(Hz) at ss_hot,
       and the crossing run 67.63 nV/sqrt(Hz) at mos_ss, 125 C and 1.08 V,
       against the 80 nV/sqrt(Hz) limit (DDCC design note, Section 10). The
       per-device table of the report runs at the same commit gives
       65.7 nV/sqrt(Hz) in total at ss_hot against the plan's 64, and
       44.9 nV/sqrt(Hz) for the loads (M7, MP and M8) against their 35,
       because the 1.2 V stack leaves them no room for a larger VSG
       (Section 6.2).
   * - R8 Phase margin with 2 pF on X
     - high
     - With M9 at the current density of M7, gm9 is close to gm3 (26 uS), and
       with CC = 1 pF and 2 pF on X the second pole lies at half the
       unity-gain frequency. That gives about 26 degrees of phase margin and
       3.6 dB of peaking at tt, 4.1 dB at ff_cold. A nulling resistor of
       1/gm9 only removes the right-half-plane zero. A triode MR with its gate
       at vss also changes its resistance several times over the corners, and
       a design with under 1 dB of peaking at tt peaks by 6.7 dB at ff_cold.
     - MR is sized to place a left-half-plane zero on the second pole,
       R of about (1 + CX/CC)/gm9, or CC near 2 pF is drawn over the devices.
       MR must track 1/gm9 (gate biased from a replica), or the compensation
       must not rest on a resistor. Peaking is held to 3 dB with 0.5 pF and
       2 pF at every corner (architecture, Section 3.3).
     - Peaking row of the ac bench at the five corners, on the schematic and
       after extraction.
     - Closed in step 4 and rerun at 34209e8. Since step 2 the compensation
       is a current buffer: CC of 3.05 pF feeds X back into the source of the
       cascode MC1, and MR is not placed. After extraction ``signoff run
       signoff/ddcc.toml`` at 34209e8 reads at most 0.257 dB of peaking at
       the five corners (ff_cold), and the crossing run 0.48 dB at 0.8 uA of
       bias current and 0.022 dB at tt and 1.08 V (DDCC design note,
       Section 10). The ac bench covers both loads and IX of -2, 0 and
       +2 uA.
   * - R9 CI runs past 60 minutes on 2 cores
     - high
     - The plan's 36 minutes assumed 8 cores. On 2 cores the five
       single-thread dot runs of about 15 minutes need three waves
       (45 minutes), and the 70 or more DDCC runs slow by up to four times.
       The total comes to 66 to 100 minutes.
     - A 2-core budget of 50 minutes, a short CI form of the dot bench of at
       most 4 minutes per corner, ``c`` parasitics for the column, and long
       characterisation in ``make characterise`` outside CI. Each step is
       timed under ``taskset -c 0,1`` and recorded in the CI budget
       (architecture, Section 9.3).
     - The timed CI run entered in the CI budget at each step that adds a
       bench.
     - Met on the development machine at 01722d7. ``bash .ci/run`` on a
       fresh clone took 22.9 minutes (2455 CPU seconds) under ``taskset -c
       0,1``, with the DDCC's model bench at the five corners, the column
       sign-off 19.6 minutes of it against its 25, and all three
       configurations ended SIGNOFF PASS (CI budget, Section 1.1). The
       slower machine on which the architecture, Section 13.2, puts the same
       CI at about 50 minutes was not available, so its margin stays with
       finding N3.

---------------------------------
2 Findings of the second review
---------------------------------

The second review of the plan found two cases that the plan did not catch.
Both were read from the figures of the plan. S1 was simulated with the DDCC
schematic in step 2, and S2 with the read-out in step 8. They are given in
the following table.

.. list-table:: Second review findings
   :header-rows: 1
   :widths: 12 7 30 27 20 16

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - S1 Peaking is held only at IX = 0
     - high
     - With CC = 2 pF, 2 pF on X, gm9 = gm3 of about 26 uS and MR near
       (1 + CX/CC)/gm9 = 77 kOhm, an IX of +2 uA into X lowers the current of
       M9 from 3 uA to 1 uA and gm9 to about 14 uS. The second pole halves and
       the left-half-plane zero no longer sits on it, so the phase margin
       falls to about 30 degrees and peaking rises to 5 or 6 dB. An MR gate
       bias taken from a quiescent replica does not follow this shift.
     - The ac bench runs at IX = -2, 0 and +2 uA with both X loads (0.5 pF
       and 2 pF) at every corner and prints ``peaking_db`` for each, so the
       ``peaking`` row holds the largest of them to 3 dB.
     - Peaking over IX and X load on the ac bench at the five corners.
     - Closed. The ac bench prints the six cases, and the current-buffer
       compensation of R8 keeps the second pole on the gate capacitance of
       ng rather than on gm9 and a resistor. After extraction the worst case
       reads 0.257 dB at ff_cold in ``signoff run signoff/ddcc.toml`` at
       34209e8, and 0.48 dB at 0.8 uA of bias current in the crossing run of
       the same commit (DDCC design note, Section 10). The schematic first
       met it at 52118a6 (0.09 dB).
   * - S2 Dot-product rows ignore read-port mismatch
     - high
     - Mismatch of the read ports is the main random error of the column, but
       the dot-product rows are met without it. A 0.5 um2 input device at
       gm/ID of 12 per volt has a threshold sigma of about 5.5 mV from the
       3.9 mV um of the kit, which gives each unit current a sigma near 6.6 %.
       At dot product 8 the distance from the endpoint line then has a sigma
       of about 0.13 LSB (0.4 LSB at 3 sigma). A nominal curvature of 0.3 LSB
       passes ``dot_error`` but reaches 0.7 LSB at 3 sigma against the
       0.5 LSB limit.
     - A separate row for ``dot.error_lsb`` at tt over 40 mismatch samples,
       with mean plus 3 sigma at most 0.5 LSB. The row runs outside CI if it
       takes too long.
     - Dot bench at tt over 40 mismatch samples.
     - Closed after extraction. The row ``dot_error_mc`` reads 0.1937 LSB
       mean plus 3 sigma over 40 samples at tt on the extracted read-out in
       ``signoff run signoff/column.toml`` at 20d4e45, against 0.5 LSB
       (0.1919 LSB on the schematic), and it runs in CI. The numerical model
       gives 0.182 LSB at the extracted port's sigma of 3.04 % (column design
       note, Sections 8.4 and 8.9).

---------------------------------------------
3 Findings of the cascode bias review
---------------------------------------------

The cascode bias of the first schematic was referred to vss and left the
input devices with 38 mV at mos_ff and 125 C. The replica bias that replaced
it (DDCC design note, Sections 1 and 2) changes the architecture, so a
reviewer given only the specification table, the design note and the
schematic of commit 52118a6 searched it for faults. The review covered
start-up, headroom at the fast-hot low-supply end, bias noise reaching X
through CC, and the range of IX. Its runs are ngspice decks outside the
repository, so each figure in the failing cases is the reviewer's and names
its condition. IX is positive into X, and the column sinks current from X, so
its IX is negative. The findings are given in the following table.

.. list-table:: Cascode bias review findings
   :header-rows: 1
   :widths: 12 7 30 27 20 16

   * - Finding
     - Severity
     - Failing case
     - Fix or reason
     - Covered by
     - Status
   * - V1 M8 leaves saturation at the fast-hot end with IX = +2 uA
     - low
     - The gain node moves by 88 mV over IX of -2 to +2 uA at mos_ff and
       125 C, while the saturation margins of M8 and MC1 at IX = 0 add up to
       57 mV. At IX = +2 uA, M8 is 26 mV into the triode region at 1.2 V and
       at 1.08 V, and the incremental rx rises from 0.50 kOhm to 3.95 kOhm
       (4.07 kOhm at 1.08 V). Alpha stays at 0.9996.
     - Stands. The sum of the two margins is VSG7 less the saturation
       voltages of M8 and MC1, which a resize of M9 only moves between them,
       and more load VSG costs noise. The rx row is defined at IX = 0, where
       it reads 0.51 kOhm. The column drives IX negative, away from this case.
     - Listed as ``miss:ddcc:headroom_ix`` in signoff/pending with the
       figures of V1 and V2.
     - Open as a listed weakness. The own operating points of the DDCC
       design note, Section 2, on the sizing of 34209e8 put M8 26 mV into
       the triode region at IX = +2 uA at mos_ff and 125 C, where rx rises to
       3.58 kOhm and the margins of MC1 and M8 add to 54 mV. Every row holds
       in ``signoff run signoff/ddcc.toml`` at 34209e8.
   * - V2 MC1 leaves saturation with IX = -2 uA
     - low
     - At IX = -2 uA the margin of MC1 falls to -3.2 mV at mos_ff and 125 C
       (-5.1 mV at 1.08 V) and to -9.4 mV at ss_hot with 0.8 uA of bias
       current. Alpha (0.9998 or more), peaking (0 dB) and noise
       (63.8 nV/sqrt(Hz) at mos_ff, 125 C, 1.08 V) hold, and rx falls there.
     - Stands, for the reason of V1. The loop gain covers the lost cascode
       gain at the column's full scale of -1.6 uA. The margin table of the
       design note is at IX = 0 and says so.
     - As V1.
     - Open as a listed weakness, with V1. The same operating points put MC1
       6.5 mV into the triode region at IX = -2 uA at mos_ff and 125 C
       (8.1 mV at 1.08 V), and both devices stay saturated at the five
       corners (DDCC design note, Section 2, at 34209e8). The ac and dc
       benches of the sign-off run at 34209e8 include IX = -2 uA, and every
       row holds.
   * - V3 Output branch margin at 0.8 uA of bias current
     - low
     - At 0.8 uA of bias current M11 sinks 2.46 uA, so IX = +2.5 uA cuts M9
       off. Alpha reads 0.991 at tt and 0.981 at ss_hot, and peaking at
       ff_cold reaches 12.0 dB with 2 pF. At +2 uA every row holds (alpha
       0.9999, peaking 0.27 dB, rx 2.15 kOhm at ss_hot).
     - Stands. The specification holds IX within 2 uA, and a seventh unit in
       M11 and M12 would take idd at 1.2 uA of bias current (14.52 uA) over
       15 uA.
     - The ac and dc benches at IX = +-2 uA and the crossing corners
       tt_ibias_low and tt_ibias_high of signoff/ddcc_crossings.toml.
     - Closed within the specified range. ``signoff run
       signoff/ddcc_crossings.toml --only spec`` at 34209e8 holds every
       binding row at tt_ibias_low and tt_ibias_high on the extracted
       netlist, with peaking at 0.48 dB at 0.8 uA of bias current and idd at
       14.52 uA at 1.2 uA (DDCC design note, Section 10).
   * - V4 MP in the triode region at the ff corners
     - low
     - MP is 7.0 mV into the triode region at ff_cold and 6.3 mV at mos_ff and
       125 C, beside the 44.5 mV at sf that the design note gave. MCR still
       carries 0.395 uA to 0.412 uA.
     - Stands. A wider MCR would give MP more VSD but move cg further below
       nd. The design note now lists the ff cases.
     - Report runs of the design note, Section 3.
     - Closed. With MC1 of 12 fingers and MCR of 6, the report runs at
       34209e8 give MP 63 mV of saturation margin at tt and 38 mV or more at
       every condition of the margin table but sf, where it has 9 mV. At
       mos_sf and -40 C it is 8 mV short and carries 0.395 uA against
       0.412 uA in a unit of M7, an open point of the note (DDCC design note,
       Sections 3 and 13).
   * - V5 Input devices in the triode region at mos_ss, 125 C, 1.08 V
     - low
     - M1 to M4 are 20 mV to 26 mV into the triode region. The DC gain of
       VX/VY1 is -0.07 dB, the bandwidth 1.79 MHz or more and the noise
       69.0 nV/sqrt(Hz) or less over IX of -2 to +2 uA.
     - Stands, as the design note gives it (Section 2).
     - Crossing rows crossing_noise_y1_ss_hot_low and crossing_peaking_low.
     - Closed within the specification. After extraction
       crossing_noise_y1_ss_hot_low reads 67.63 nV/sqrt(Hz) against 80 and
       crossing_peaking_low 0.022 dB against 3 dB, and bw_x reads 1.97 MHz at
       mos_ss, 125 C and 1.08 V, in the sign-off and crossing runs at 34209e8
       (DDCC design note, Section 10). The input devices are 21 mV into the
       triode region there, listed as ``miss:ddcc:headroom_low_supply``.

The review found no start-up fault. Ramps of vdd from 0 to 1.2 V in 10 us at
tt and at the slow and fast ends of temperature, and forced states with vc at
0, vc and nd at vdd, and X at vdd, all settled to the operating point within
10 us. It also noted that MP, booked with the loads in the design note, is the
largest contributor of the cascode bias path (9.5 nV/sqrt(Hz) at tt), because
its current noise enters nd like that of a load unit. Mismatch of the MC1, M8
and MP margins, tracking with IX not zero, and AC at sf and fs were not
covered by the review.

---------------------------------------------
4 Finding of the extracted DDCC review
---------------------------------------------

The review of the extracted DDCC ran the track bench at mos_sf and -40 C, a
point between the corners. Its finding is given in the following table.

.. list-table:: Extracted DDCC review finding
   :header-rows: 1
   :widths: 12 7 30 27 20 16

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - E1 Tracking error at mos_sf and -40 C
     - medium
     - The tracking error over +-100 mV reads 32.5 mV (23.5 mV at 1.08 V)
       against the 15 mV stretch bound, at the VY2 end of 0.7 V. MP is
       50 mV short of saturation there and carries 12 % less than a unit of
       M7, and the cold weak-inversion pairs leave too little current in the
       off device to absorb it.
     - MC1 of 12 fingers and MCR of 6, which keeps their density ratio and
       lowers VGS(MCR) by 43 mV. The case reads 13.2 mV, and every binding row
       holds at the corners and the crossings (DDCC design note,
       Section 11).
     - Stretch row ``crossing_tracking_wide_sf_cold`` in signoff/ddcc.toml.
     - Closed. ``crossing_tracking_wide_sf_cold`` reads 13.24 mV after
       extraction against 15 mV in ``signoff run signoff/ddcc.toml`` at
       34209e8, 1.8 mV inside its bound (DDCC design note, Sections 10 and
       11). The change was first signed off at 2cb1c55.

---------------------------------------------
5 Findings of the column review
---------------------------------------------

The column review ran its own benches on a first-cut column before the
column was designed. Its findings, and four findings about the project's
write-and-read and dot benches, are given in the following table. The column
design note gives the runs in full.

.. list-table:: Column review findings
   :header-rows: 1
   :widths: 12 7 30 27 20 16

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - C1 Row drivers powered from VIN never raise the input lines
     - high
     - VIN lies at 0.27 V to 0.35 V over the corners, below the threshold of a
       driver PMOS, so an inverter powered from VIN raises a line in
       subthreshold only. An all-one vector after an all-zero one fails
       dot_error and monotone at tt.
     - Each input line is driven from VIN through an NMOS pass device gated by
       the 1.2 V input bit, with an NMOS to vss gated by the inverted bit
       (architecture, Section 6.2).
     - The dot bench's latest-switching integration with sixteen rising
       lines, and ``dot.line_error_mv``.
     - Closed after extraction. The row drivers are NMOS pass devices of
       0.3/0.13 um with pull-downs of the same size. The own row
       ``line_error`` reads 0.00138 mV at ss_hot against 1 mV on the
       extracted read-out in ``signoff run signoff/column.toml`` at 20d4e45,
       and 0.0056 mV at worst at the sixteen crossing conditions of the same
       commit (column design note, Section 8.9).
   * - C2 The dot bench depends on the solver tolerances
     - high
     - At the kit's default tolerances sixteen read ports at fixed terminal
       voltages drift 1 % to 4 % below their DC current over a transient,
       0.3 to 0.9 LSB at d = 16.
     - reltol = 1e-5, abstol = 1e-15 and chgtol = 1e-18 in every column bench.
       The port, rw and margin benches carry them from this step. A bench
       figure compares the column current after a long hold with a DC
       operating point.
     - ``dot.hold_error_pct`` and its own row of 0.3 %.
     - Closed on its row after extraction. ``hold_error`` reads 1.0e-3 % at
       tt against 0.3 % in ``signoff run signoff/column.toml`` at 20d4e45
       (column design note, Section 8.9). Since 1d58420 each bench carries
       the cheapest set that kept its figures at those of the C2 tolerances
       in the tolerance study (column design note, Section 5.1): reltol =
       1e-4 with the abstol and chgtol above for rw, margins and dot, and
       reltol = 1e-5 with the kit's abstol and chgtol for dotmc, which moved
       ``dot.error_lsb`` by at most 0.001 LSB. The hold figure does not show
       the drift it was written for (finding B4), and the dot rows are the
       guard.
   * - C3 One word line cannot write six of the eight patterns
     - high
     - With one word line every write stores the same bit in all sixteen
       cells, and a checkerboard reads back with 8 wrong bits.
     - cim_column has sixteen word lines, wl[0] to wl[15], and the rw bench
       writes and reads each row on its own.
     - ``rw.errors`` of 0 at the five corners on the schematic in
       ``signoff run signoff/column.toml`` at d2b60c7, and on the extracted
       column at 4f8fe45.
     - Closed after extraction. ``write_read`` reads 0 wrong bits at the five
       corners on the extracted column at 4f8fe45 and again in the read-out's
       sign-off run at 20d4e45, and at every crossing condition (column
       design note, Sections 6 and 8.9).
   * - B1 The rw bench reads a symmetric read-unstable cell correctly
     - medium
     - With access devices of 0.6/0.13 um against pull-downs of 0.15/0.5 um,
       a cell written to 1 does not hold it in read condition at fs, so the
       butterfly has no lobe there. Yet every read of the rw bench returned
       the written bit at tt and fs. The symmetric cell settles near its
       metastable point while the word line is high, and the falling bitline
       restores the stored bit, so no deterministic transient shows the
       failure that mismatch would cause in silicon.
     - The read static noise margin is held by an own row (``read_snm``, at
       least 100 mV, six times its mismatch sigma), and the planted fault
       weakens one pull-down only, so that the cell is asymmetric and a read
       of a stored 0 flips it.
     - Rows ``read_snm`` and ``write_read``, and the fault ``read_unstable``
       in signoff/column.toml.
     - Closed after extraction. In ``signoff run signoff/column.toml`` at
       20d4e45 ``read_snm`` reads 201.21 mV at worst (fs) against 100 mV,
       ``write_read`` holds, and ``read_unstable`` reads 70 wrong bits at fs
       and ff_cold, which fails ``spec:read_stable`` on its copy (column
       design note, Sections 5.2 and 8.9).
   * - B2 The rw transient stops on the extracted column
     - high
     - On the extracted netlists ngspice cut its time step to 6e-21 s and
       stopped: with the margin cells beside the column at tt and ff_cold
       (trapezoidal rule) and at sf and fs (Gear), and on the planted fault
       at sf, each time at another node and instant. A row with a run that
       gives no value is an error, so the fault could not be judged.
     - The margin cells moved into the margins bench, which the read_snm and
       write_margin rows now read. The rw and margin decks set Gear
       integration and rshunt = 1e15 Ohm, a path of 1 fA per volt from
       every node, 1e-8 of IU, for the nodes that float between two off
       devices.
     - ``write_read`` at the five corners after extraction and the fault
       ``read_unstable`` in ``signoff run signoff/column.toml`` at 4f8fe45.
     - Closed after extraction. The rw bench ran to its end at the five
       corners and on the fault's copy at 4f8fe45, and again in the read-out's
       sign-off run at 20d4e45 (column design note, Section 8.9).
   * - B3 The dot bench stalls at ff_cold with rshunt
     - high
     - With the rshunt = 1e15 Ohm of rw.sp, the dot and dotmc decks on the
       schematic of the read-out at ff_cold held their step between 0.1 ps and
       1 ps from the instant the inputs first fell, retrying after each
       failed Newton step; the dot run did not end in 45 minutes, and
       with ideal bitline sources it stopped at 27 us with "timestep too
       small". The other four corners ran in about two minutes.
     - The dot decks leave rshunt out and keep Gear integration, drive the
       bitlines through 200 Ohm with 20 fF as rw.sp does, and start each
       write one slot after rst rises. The dot deck then runs at ff_cold in
       114 s, and dotmc in 53 s a sample, with the tt figures unchanged to
       within 0.0001 LSB.
     - The dot bench at the five corners in ``signoff run
       signoff/column.toml``.
     - Closed after extraction. The dot and dotmc benches ran on the
       extracted read-out without rshunt at every corner and in every sample
       in the CI run on a fresh clone of 2e01beb, with no stall (CI budget,
       Section 1), and ``dot_error_corners`` reads 0.0574 LSB at ff_cold at
       20d4e45 (column design note, Section 8.9).
   * - B4 The hold figure does not see the solver drift of finding C2
     - medium
     - ``dot.hold_error_pct`` compares the current through the closed reset
       switch after 4 us of hold with the operating point of the same state.
       It read 2.4e-5 % at tt with the tolerances of finding C2 and
       2.5e-5 % with the kit's defaults, while the dot error of the same
       deck rose from 0.044 LSB to 9.6 LSB and the ramp lost its order. With
       Gear integration the held state returns to its operating point
       whatever the tolerances, and the error lies in the charge integrated
       while the lines switch.
     - None to the row, which stays as the architecture asks. The dot rows
       are the guard: dot_error and monotone fail at the default tolerances.
     - The loose-tolerance run of the column design note, Section 8.6.
     - Closed with a record of three runs. ``dot.charge_error_pct`` compares
       the full-scale read's charge on z with the DC column current of the
       same state, and the own row ``charge_error`` holds it to 1 % at
       every corner. It reads 0.405 % at tt on the extracted read-out on the
       tree of cf5e254, and 0.407 %, 0.407 % and 0.392 % with the kit's
       tolerances, with reltol 1e-2 and with trapezoidal integration, while
       the dot error stayed within 0.002 LSB. None of the three runs
       drifted, so the 9.6 LSB trial stays unreproduced (column design
       note, Section 8.6.1).

-----------------------------------------------------------------------
6 Review of the remaining steps at limits, errors and mode changes
-----------------------------------------------------------------------

The steps left after the read-out schematic were reviewed for what breaks at
limits, on errors and at mode changes: the read-out layout, the model beyond
its fitted case, the crossings and extraction cross-check of step 9, and the
area revision. The findings and their status are given in the following
table.

.. list-table:: Remaining-steps review findings
   :header-rows: 1
   :widths: 12 7 30 27 20 16

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - L1 The dead read-port fault can escape
     - high
     - The sizing file sizes every row's input device and the replica's in
       one group, so a patch that tied the group off would also kill the
       replica, leave the 1.6 uA into iu without a DC path and end the run in
       an error, which catches nothing. Under a layout fault ``signoff``
       probes only nets labelled in the top cell, while the dot deck read the
       lines as nets inside the read-out instance. With both mended, a dead row 7 or 8
       moves the endpoint-line error only to about 0.53 LSB, against about
       1.0 LSB for rows 0 and 15.
     - The fault straps the input pin of row 0 to vss in the read-out's
       layout generator alone, so the replica and the schematic stay whole
       (lvs fails as well), and it is judged on ``spec:dot_error``. The lines
       line0 to line15 are labelled in the read-out's top cell, so that the
       benches probe the lines of a faulty layout (architecture, Section 9.1,
       and column design note, Section 8.8).
     - The ``dead_read_port`` fault in signoff/column.toml, caught at tt on
       the extracted read-out.
     - Closed at 20d4e45. On the fault's copy ``signoff run
       signoff/column.toml`` reads ``dot.error_lsb`` = 1.00 LSB at tt against
       0.5 LSB (column design note, Section 8.9), and
       ``tests/test_readout_layout.py`` checks that every line is labelled
       once on its own metal. The CI run on a fresh clone of 2e01beb ran the
       fault in its faults item and ended SIGNOFF PASS (CI budget,
       Section 1).
   * - L2 The crossing run of the read-out repeats the schematic and ends in
       FAIL
     - high
     - The column note's crossing commands carried ``--schematic``, so after
       layout they would repeat the schematic's figures. ``make crossings``
       runs the column crossings configuration, whose binding rows
       port_off_input (3.37 % at ff_hot) and port_unit (82.8 nA at
       tt_iu_low) fail under the configuration's own name, which no pending
       row covered. ``signoff run signoff/column_crossings.toml --only =spec
       --items=port_off_input`` at 7170c12 read SIGNOFF FAIL, so make
       stopped.
     - The crossing runs drop ``--schematic`` once the read-out is laid out.
       The locked pending list carries ``column_crossings:spec:*``, so each
       crossing row that misses stands in signoff/pending with its figure,
       and ``make crossings`` reads OPEN on the listed rows only (column
       design note, Section 6).
     - ``make crossings`` on a fresh clone, with exit status 0 and only
       listed rows open, and the extracted figures in the crossing table of
       the column design note, Section 8.7.
     - Closed in step 9. ``make crossings`` on the tree of 2197197 ran the
       primitive, DDCC and column crossings on the extracted netlists, without
       ``--schematic``, and exited 0, as it did again on a fresh clone of
       01722d7 (CI budget, Section 1.1). The column part read SIGNOFF PARTIAL
       with only port_unit (123.2 nA at tt_iu_high, 82.8 nA at tt_iu_low) and
       port_off_input (3.37 % at ff_hot) open, both listed in
       signoff/pending. Every dot row held at the sixteen conditions, at
       worst 0.216 LSB at mos_ff, 125 C and 1.08 V, and the extracted figures
       stand beside the schematic's in the column design note, Section 8.7.
   * - L3 The extraction cross-check would compare the wrong capacitance
     - medium
     - The DDCC is extracted with parasitics "rc", which splits a net into
       pieces (``x__*``). A lookup by name reads 0 fF, and of the 207 fF
       summed over the pieces of x only 61 fF goes to vss, the rest to other
       nets. A table of capacitance to ground would compare a few femtofarads
       on nets that are mostly coupled.
     - Each net's total capacitance, to ground and to other nets, is summed
       over ``NET`` and every ``NET__*`` piece in both netlists, and a test
       holds a split net (architecture, Section 8.3).
     - The comparison's tests and the table of the extraction note.
     - Closed in step 9. ``make extraction`` compares the sign-off netlists
       of ddcc, cim_column and cim_readout with klayout-pex 0.11.1 on the
       layouts of 2197197, summing every net over its pieces. x of the DDCC
       reads 207.11 fF, 60.92 fF of it to ground, against 165.46 fF in
       klayout-pex. Six nets differ by more than 30 % (at most -35.4 %, y1),
       each named with its cause in the extraction note, Section 3, and a
       hand calculation of bl agrees with the sign-off figure within 1 %
       (Section 4). ``tests/test_extraction.py`` holds the split net and the
       other cases of the comparison.
   * - L4 A model without the feedforward path cannot meet model.response_db
     - medium
     - The model card of commit d4806e5 held X as an ideal source behind a
       fixed rx, fitted at tt with 2 pF. Its VX/VY1 bandwidth read 31.6 %
       off with 5 pF and 253 % off at ss_hot. VX/VY1 lies on a shelf made by
       a feedforward path, which no set of real poles follows within 1 dB.
     - The model keeps the loop: an input stage into a compensation node,
       one gate pole, and an output stage into X with the X voltage fed
       back through c_fb, so the load sets the second pole. The first
       pair's common mode is fed into the compensation node through a
       high-pass (MF1 against MCR), which gives the zero. One card per
       sign-off corner, fitted on the 2 pF vectors of VX/VY1, VX/IX and
       IZ/IX (DDCC design note, Section 12).
     - The own binding row ``model_response`` (model.response_db at most
       1 dB) at the five corners, and the stretch rows of alpha, bandwidth,
       rx, rz and noise at the five corners and of the bandwidth at tt with
       0.5 pF and 5 pF on X, in ``signoff run signoff/ddcc.toml``.
     - Closed at 4e6bd52. ``signoff run signoff/ddcc.toml`` reads SIGNOFF
       PASS, with model.response_db at 0.55 dB at worst (ss_hot), the
       bandwidth 3.6 % off at ss_hot and 5.2 % at tt with 5 pF (DDCC design
       note, Section 12.3). VX/VY2 and VX/VY3 are not held (up to 9.6 dB and
       7.6 dB), which stands as ``miss:ddcc:model_y2_y3``. A third form with
       the mirror and tail poles held none of them better (Section 12.4,
       added at 803b866).
   * - L5 The area revision's capacitor cannot be biased, and its peaking
       bound is 0.013 dB
     - medium
     - CC runs from X at 0.6 V to cg at 0.61 V to 0.77 V over the corners. An
       NMOS gate capacitor there sees at most 0.17 V against a threshold near
       0.45 V, with its source 0.6 V above the substrate, so it stays
       depleted and couples to vss. Current-buffer compensation is already
       the block's scheme. The first statement of the revision held peaking
       within 5 % of the worst 0.257 dB of today, which allows 0.013 dB, so
       any smaller CC fails.
     - A MOS capacitor only as an accumulation-mode device with its own
       n-well as one plate, its C(V) measured at the corners' node voltages,
       and MIM otherwise. Peaking is bounded at 1 dB at every corner and
       crossing, against the 3 dB of the specification (architecture,
       Section 11, step 10).
     - The recorded attempts of the area revision, each with its C(V) check
       and the peaking row.
     - Closed at 3d0c60b. The three attempts of the area revision kept CC in
       MIM, so no MOS capacitor needed a C(V) check, and took CC from
       2,028 um2 to 1,444 um2 by quartering the gates of M9 and M10, which
       load ng. Peaking reads 0.26 dB at worst over the five corners and the
       crossings on the extracted design, against the bound of 1 dB, in
       ``signoff run signoff/ddcc.toml`` and ``signoff run
       signoff/ddcc_crossings.toml --only spec`` at b93e313 (DDCC design
       note, Sections 13.2 and 13.4).

---------------------------------------------
7 Review of the next release
---------------------------------------------

The next release adds a biquad on two DDCCs and a 16-column array sharing one
bias (architecture, Section 13), and its plan was reviewed against the
requirements and the built project with small ngspice decks on the extracted
conveyor. The decks are not in the repository, so every figure of the failing
cases is the reviewer's, and none of the blocks is built yet. The findings
and their status are given in the following table.

.. list-table:: Next release review findings
   :header-rows: 1
   :widths: 12 7 30 27 20 16

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - N1 Z copies the current into X's own capacitance, so 5 pF integrators
       are not integrators
     - high
     - With 159 kOhm from X to vref and Z held at 0.6 V, one extracted ddcc
       reads IZ/IX = 1.36 at +31 degrees at 200 kHz and tt (1.40 at ss_hot,
       1.33 at ff_cold), an effective 3.2 pF to 3.95 pF inside X, mostly CC.
       Each integrator becomes (1 + sRCx)/(sRC), with a zero near 286 kHz.
       Two extracted conveyors with ideal R = 159 kOhm and C = 5 pF give BP1
       6.9 dB and LP 5.2 dB below equation (6) at 200 kHz and Q of 0.62 to
       0.78, while ideal conveyors in the same deck give 200.0 kHz and
       Q = 1.000.
     - A conveyor bench drives X through the filter's resistor from Y and
       prints IZ/IX in magnitude and phase at f0. The filter's conveyor keeps
       Cx within 0.04 C, by a ddcc whose compensation does not load X, a
       cancelling capacitor or a larger C, chosen by a study that is
       reviewed before layout. The code of equation (6) takes Cx and RZ, so
       that a miss can be explained (architecture, Section 13.1).
     - The Cx bench and the biquad's gain and Q rows.
     - Open. The Cx bench is built (``benches/ddcc/cx.sp``) and held by the
       stretch row ``cx_inside`` at 0.2 pF. On the first release's extracted
       netlist it reads 1.361 at +31.1 degrees at tt, as the review's deck
       did, and on the revised design 1.242 at +22.3 degrees, 2.35 pF
       (DDCC design note, Section 13.4). The biquad and the study that
       chooses the remedy belong to the next release (step 11b) and are not
       built.
   * - N2 Segmenting the MOS resistor does not cut its distortion, and THD
       misses 1 % at every corner
     - high
     - Triode segments in series with one gate and one well act as one long
       device. At 20 mV with vtune at 0 V, HD2 reads 2.43 % for one
       1/10 um PMOS and 2.52 % for eight segments of the same total length
       at tt. A PMOS sized for 159 kOhm at ss_hot and trimmed at each corner
       gives HD2 of 2.3 % to 4.1 %, and the filter's THD at BP1 with ideal
       conveyors reads 1.43 % to 2.54 % against 1 %.
     - The segment claim is dropped and the resistor is linearised, by a
       complementary NMOS in parallel sized for gn/Vovn = gp/Vovp or by a
       gate that follows the mean of its terminals. The THD row's signal
       level is set from a hand calculation at the worst trimmed corner
       before the limit is locked (architecture, Section 13.1).
     - HD2 of the mos_resistor bench at the five corners, and the biquad's
       THD row.
     - Open. The linearised mos_resistor, its HD2 bench and the biquad are
       not built (next release, steps 11 and 11b), so no run of the project
       covers the finding.
   * - N3 CI cannot hold the new blocks
     - high
     - CI reads about 21 minutes on two cores of the development machine and
       about 50 minutes on two cores of a slower one, against the 60-minute
       limit. The plan gave the array 20 minutes of the faster machine and
       the biquad none, and at the column's one-core times three corners of
       the full array take about 69 minutes of wall time on two cores.
     - Every budget is held against the slower machine. CI runs the array's
       rw and dot benches on a trimmed array of 16 rows by 2 to 4 columns,
       and the full array, its corners and crossings run outside CI. The
       biquad's configuration is timed on two cores before it enters CI
       (architecture, Sections 13.1 and 13.2).
     - The CI budget timed on both machines for each new step.
     - Open. Neither block is built. The read port's chain of series gates
       took CI to 65.2 minutes on two cores of the development machine at
       1da9d16, and looser solver sets for rw.sp and dotmc.sp brought it
       back to 36.6 minutes at 14a7ae4 (CI budget, Sections 1.2 and 1.3),
       against 22.9 minutes at 01722d7. No run on the slower machine is
       recorded there (finding R9), where the present run would take about
       87 minutes at the ratio of 50 to 21.
   * - N4 A VIN capacitor scaled by sixteen misses 1 mV at ss_hot once the
       columns spread
     - medium
     - A column pitch of 43.7 um adds about 4.4 fF of wire per column to each
       input line (0.16 fF/um from the column's extraction), which the
       plan's estimate left out. A recovery model of the replica that
       reproduces the column's 0.66 mV on the schematic and 0.90 mV after
       extraction at ss_hot projects about 1.5 mV for 16 pF and 256 IU with
       spread columns, 1.0 mV with the conveyors in two rows, and 4.8 mV for
       32 pF with the same reset.
     - VIN is sized from the extracted line charge with more replica current
       (about 320 ports give 0.5 mV in the model) or a longer reset (0.6 us,
       about 0.6 mV), not with more capacitance, and the conveyors stand in
       two or three rows (architecture, Section 13.2).
     - The array's VIN row on the extracted array at ss_hot.
     - Open. The array is not built (next release, step 13), so no run of
       the project covers the finding. The column figures that the model
       reproduces are ``vin_error`` of 0.661 mV on the schematic and
       0.902 mV after extraction at ss_hot, at 20d4e45 (column design note,
       Section 8.9). The area revision made the DDCC 51.8 um tall and
       84.3 um wide at 3d0c60b (DDCC design note, Section 13), so a pitch
       set by the conveyor's height is 19 % longer than the 43.7 um above.
   * - N5 The planted biquad fault can escape
     - low
     - VY1 and VY3 enter VX with the same sign, so swapping them moves the LP
       gain by 0.003 dB at tt and 0.011 dB at ff_cold. A Y1 and Y2 swap
       latches the filter at tt but sits on the unstable balance at ff_cold,
       where LP reads +0.90 dB, inside the 1 dB row.
     - The fault swaps Y2 with another input of the first conveyor and is
       judged at tt, and a start-up transient row makes an unstable filter
       fail on its own (architecture, Section 13.1).
     - The biquad's ``[[fault]]`` and its start-up row.
     - Open. The biquad is not built (next release, steps 11b and 12), so
       neither the fault nor the start-up row exists.

-------------------------------------------------
8 Rows missed by the area revision's attempts
-------------------------------------------------

Each row that an attempt of the area revision missed is given in the
following table. No binding row was missed at a corner or a crossing by any
attempt.

.. list-table:: Area revision misses
   :header-rows: 1
   :widths: 12 7 30 27 20 16

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - D1 The area stretch row is missed by every attempt
     - low
     - The attempts read 7,445.6, 5,469.4 and 4,361.3 um2 against 1,500 um2
       in ``signoff run signoff/ddcc.toml`` at 2e4488a, 438b3e1 and
       b93e313. The folded bias mirror alone is drawn on 1,266 um2 in the
       third.
     - None within the topology. Bias units shorter than 12 um miss the
       tracking of the wide sweep at mos_sf and -40 C, and a CC much below
       2 pF misses the peaking bound of 1 dB (DDCC design note,
       Section 13.6).
     - The stretch row ``area`` and ``miss:ddcc:area_stretch``.
     - Open, listed with the best figure.
   * - D2 The capacitance inside X is missed by every attempt
     - medium
     - The stretch row ``cx_inside`` reads 2.76, 2.76 and 2.56 pF at worst
       (ss_hot) against 0.2 pF, because CC stays on X.
     - The next release's study of finding N1.
     - The stretch row ``cx_inside`` and ``miss:ddcc:cx_inside``.
     - Open.
