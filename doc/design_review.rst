.. =============================================================================
.. design_review.rst  findings of the plan reviews and how each is closed
.. =============================================================================

==============================
betony-conveyor design review
==============================

The betony-conveyor DDCC and its 16-row compute-in-memory column read-out were
planned in the architecture before any design work. The tables below hold the
findings of the plan review (R1 to R9) and of a second review of the plan
(S1 and S2). Each finding names the case that fails, its severity, the change
made to the plan, and the run that closes it. A finding is closed when the run
named in its row passes. Step numbers refer to the order of work in the
architecture, Section 11.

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
     - Open, step 8 (column read-out and dot bench).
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
       five corners. ``mirror_ratio`` and ``cmim_value`` are held by the
       mirror and cap benches from step 3, and ``signoff run
       signoff/primitives.toml`` at commit b7b3d96 ends SIGNOFF PASS.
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
     - Open, step 8 (column read-out and dot bench).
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
     - Mended in the primitive library in step 3, open for the fault (step 4).
       ``mirror`` takes a finger count per device, several outputs and an
       optional diode. The grid case ``mirror_n3`` draws the bias group of
       the DDCC sizing file (2:5:5:6:6 with MB as diode) and ``mirror_p2`` a
       6:6 group without a diode, and both pass DRC, LVS and the mirror
       bench in ``signoff run signoff/primitives.toml`` at commit b7b3d96.
       ``tests/test_mirror.py`` draws the 6:3 group that the halved M10
       gives.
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
     - Open, step 5 (noise model).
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
     - Mended on the schematic in step 2, open after extraction (step 4).
       The tails are 8 um long and the input pairs cascoded. ``signoff run
       signoff/ddcc.toml`` at commit a9b3c68 reads 0.18 mV at ff_cold and
       5.21 mV mean plus 3 sigma over 40 samples at tt, and the report of
       the DDCC design note puts the largest error at the ends of the VY2
       sweep.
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
     - Met on the schematic in step 2, open after extraction (step 4). The
       tails carry 2.5 uA. At commit a9b3c68 the noise bench reads
       71.7 nV/sqrt(Hz) at ss_hot, under the 80 nV/sqrt(Hz) limit but above
       the 64 nV/sqrt(Hz) of the plan. The per-device table of the DDCC
       design note puts the loads at 44.6 nV/sqrt(Hz) against their budget
       of 35, because the 1.2 V stack leaves them no room for a larger VSG.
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
     - Mended on the schematic in step 2, open after extraction (step 4).
       The compensation became a current buffer: CC of 4.07 pF feeds X back
       into the source of the cascode MC1, and MR is not placed. The ac bench
       at commit a9b3c68 reads at most 0.52 dB of peaking over both loads
       and IX of -2, 0 and +2 uA at the five corners.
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
     - Open. Step 1 times each CI step under ``taskset -c 0,1`` in the CI
       budget, and later steps add rows for their benches.

---------------------------------
2 Findings of the second review
---------------------------------

The second review of the plan found two cases that the plan did not catch.
Both were read from the figures of the plan. S1 was simulated with the DDCC
schematic in step 2, and the column of S2 is not built yet. They are given in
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
     - Fixed on the schematic in step 2. The ac bench prints the six cases,
       and the current-buffer compensation of R8 keeps the second pole on the
       gate capacitance of ng rather than on gm9 and a resistor. The worst
       case is 0.52 dB at ff_cold with 2 pF and IX = +2 uA, at commit
       a9b3c68. The row stays pending for the extracted netlist.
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
     - Not built yet (cim_readout and dot bench, step 8). The rule stands in
       the reasons of the pending rows ``column:spec:dot_error`` and
       ``unbuilt:column:readout``.
