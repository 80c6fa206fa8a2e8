=====================================================================================================
design_review.rst: the design review's findings and their cover
=====================================================================================================

1. Scope
========

This table records each finding of the design review of the plan of record ("Design review of the
plan of record", findings R1 to R9, its second round, findings L1 to L5, and its third round on the
core drawn to pitch, findings D1 to D5), of the review of the interface (cases S1 to S5), of the review
of the first cut (repairs C1 to C8), of the review of the built macro (repairs V1 to V10), and of its
fourth round on the drawn cell and array (findings E1 to E10, with the repairs that came with it). Each row
gives the failing case, its severity, the fix or the reason for none, and the test or run that covers
it.

Severity is one of three grades. *High* means a wrong bit, a missed limit or a sign-off that cannot
run. *Medium* means a figure that reads wrong or a margin that is not shown. *Low* means a record or a
cost that is out of place.

Run E is the ``signoff run`` of every configuration inside ``.ci/run`` on a clean clone of
2026-12-24, started 18:48 UTC; run G is the same on the clone of 22:23 UTC, the first with the model and
the sequencer, and run J on the clone of 2026-12-25, 02:14 UTC, the first with the rebalanced slice;
run J's figures are in ``doc/datasheet.md``. The sign-off figures named here are those of
run E unless another run is named; "schematic" and "extracted" say where each comes from.

2. Findings of the plan's review
================================

The first table holds the nine findings of the first round.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - Input latches transparent in CLK low reopen while the word line and write enable still fall, so
       the next word's data or a glitching row is written into the current word.
     - high
     - Edge-triggered input flops at CLKP rise (``cells/inflop.sp``); every bench launches CE, WE, A and
       D 150 ps after CLK rise (``tools/sramlib/schedule.py``).
     - ``full_array`` at tt (A0 and D toggle every cycle, every word read twice) and ``crit_path`` at
       five corners and 10 seeds: ``bit_errors`` 0.
   * - R2
     - Data lines never precharged: a read right after a write of opposite data sees a false split.
     - high
     - Data-line precharge and equalise on PRED_N in the sense slice; ``bl_split_mv`` signed by the
       expected data.
     - ``access`` reads a 1 and a 0 from the farthest cell right after a write of opposite data, and
       after A0 toggles, at five corners; ``bl_split`` row (extracted slice).
   * - R3
     - An MPSA with SAE as its only control either loses its early split or cannot forget the last read.
     - high
     - Transfer PMOS on SAE, equaliser on the internal nodes, outputs tied to the data lines while
       PRED_N is low (``cells/mpsa.sp``).
     - Own rows ``mpsa_early_split`` and ``mpsa_early_split_ratio`` on ``access`` at five corners;
       fault ``mpsa_transfer_on_pred`` caught in ``signoff/sram.toml`` and ``signoff/slice.toml``.
   * - R4
     - Word line on for the whole high phase: the clamps' current overruns the power budget, and the
       MPSA can write back an inverted split.
     - medium
     - Self-timed word-line end after SAE in ``cells/control.sp``.
     - Own row ``clamp_energy`` (``power`` at tt, the plan's 0.6 pJ budget line; see V7);
       ``full_array`` reads every word twice.
   * - R5
     - CI time not worked out from run cost.
     - low
     - ``crit_path`` reads each word once and runs its two patterns as two decks side by side; every
       bench's CPU time is recorded (``doc/design-notes.md``, section 5).
     - Run E's wall and CPU time, in ``doc/design-notes.md``, section 7: 43.4 minutes and 315 CPU
       minutes (run F, 19:49 UTC: 46.5 and 338; run J, with the model and the sequencer: 44.1 and
       306), over the 30 minute aim (open, ``signoff/pending``, ``budget:ci_time``).
   * - R6
     - The header leaks, and a short power-down bench reads before VDDP settles.
     - high
     - Header sized by its off current at ff_hot (L = 0.20 um); ``pd_current`` takes the current
       through the macro's VDD pin once VDDP has settled.
     - ``pd_current`` at ff_hot: row ``pd_current`` and own row ``pd_settled`` (VDDP's drift over the
       window's last tenth, at most 0.5 mV; see V7).
   * - R7
     - The framer's clock keeps running in power-down; clocked current is unbudgeted.
     - high
     - ``pd_current`` runs with CLK toggling at 100 MHz; the periphery's clock is gated by WLOFF.
     - ``pd_current`` at ff_hot with the routed sequencer asleep on the metered VDD and CLK running
       (run G); own row ``seq_sleep_current`` (at most 0.3 uA) on the sequencer alone at five corners.
   * - R8
     - Wake-up: a word-line pulse over retained data when the rail returns during CLK high, and a
       cycle lost to an edge-sampled release.
     - high
     - Clock gate on VDD, WLOFF changes only in CLK low, PD falls with the release, first read at
       the next CLK rise; ``rtl/pwr_seq.sv`` keeps that order.
     - ``wake`` from a collapsed VDDP with a write of inverted data presented while asleep, measured from
       SLEEP's fall through the routed sequencer, at five corners: ``t_wake_ns``,
       ``wake_retained_errors``, ``pd_delay_ns`` and ``ready_lead_ns``.
   * - R9
     - The macro's timing rules are checked nowhere.
     - medium
     - The timed model (``model/sram256.sv``) marks Q and the affected words unknown on a broken setup
       or hold, an access while not ready, WLOFF moving in CLK high, PD rising with WLOFF low, and a
       release with WLOFF falling before the rail has recovered; setup and hold at the pins come from
       ``model_check``'s flop run at each corner and are in the datasheet.
     - ``tests/test_model_check.py`` runs each broken rule (``tests/cases/model_*.txt``);
       ``seq_bench`` with seven misordered patches of the sequencer that must fail it
       (``tests/test_seq_bench.py``); ``seq_reset`` (reset in and out of every state).

3. Findings of the interface review
===================================

The second table holds the five cases found between the parts of the interface.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - S1
     - A framer that waits for READY gets its first data a cycle late.
     - medium
     - An access is taken at any CLK rise with READY high; the framer presents it from the release.
     - ``wake`` takes its first read at the edge after the release, at five corners.
   * - S2
     - ``pd_current`` leaves out the sequencer.
     - medium
     - The routed sequencer (``cells/pwr_seq.sp``) sits on the metered VDD in ``pd_current`` and
       ``wake``.
     - ``pd_current`` at ff_hot (run G).
   * - S3
     - The MPSA outputs cannot split before SAE when the transfer devices sit on PRED_N.
     - high
     - Transfer devices on SAE (as R3).
     - As R3.
   * - S4
     - Sleep entry cannot see accesses, so a write can be lost.
     - high
     - The sequencer takes CE and raises WLOFF only at a CLK fall with SLEEP=1 and CE=0.
     - ``seq_bench`` asks for sleep during accesses; the patch ``tests/cases/seq_entry_ignores_ce.patch``
       must fail it.
   * - S5
     - ``sram_crit`` reaches only part of the critical row and column; repeated reads inflate the count.
     - high
     - All eight slices real in ``sram_crit``; ``bits_read`` counts each cell once a pattern.
     - ``checkerboard_bits`` 62 at five corners; ``tests/test_measure.py`` (distinct cells).

4. Findings of the second round
===============================

The third table holds the five findings of the second round of the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - L1
     - A sequencer clock gate on raw CLK costs more than the power-down budget leaves.
     - high
     - Raw CLK drives one input of a hand-placed ``sg13g2_or2_1``, whose other input (asleep and SLEEP)
       holds the gated clock high while asleep; the flow removes the clock tree of its three flops and
       ``tools/seq_flow.py`` fails if anything else sits on raw CLK.
     - Own rows ``seq_sleep_current`` and ``seq_clock_energy`` (``seq_sleep`` at five corners);
       ``pd_current`` and ``wake`` with the sequencer (run G).
   * - L2
     - A model built on the bit-line split does not time the read.
     - medium
     - Access in the model is clock gate + CLKP to SAE + SAE to strobe + latch + isolation, each from a
       block run at the corner through the header with the extracted slice; the split at SAE is a
       condition (own row ``model_split``).
     - ``model_access`` at five corners (``model_check``); fault ``iso_pullup_minimum`` moves the
       model's access and is caught by ``model_access_time``.
   * - L3
     - The planted MPSA fault stops testing anything once the slice is drawn.
     - high
     - The patch makes the same slip in ``cells/mpsa.sp`` and in ``layout/sense_slice.py``, and the
       fault's build draws the copy's slice again.
     - Fault ``mpsa_transfer_on_pred`` caught in both configurations (run E).
   * - L4
     - CI cannot reach 30 minutes with ``crit_path`` at 8 minutes a run.
     - medium
     - ``crit_path`` cut (C2); CPU table in ``doc/design-notes.md``, section 7.
     - Run E: about 8.5 CPU minutes a ``crit_path`` run, over the 5 minute budget (open,
       ``signoff/pending``, ``budget:crit_path_run``).
   * - L5
     - The MPSA's early-split ratio may fail once SO and SOB carry drawn wire.
     - medium
     - Transfer PMOS widened from 0.6 um to 1.0 um before drawing.
     - ``mpsa_early_split_ratio`` on the extracted slice at five corners (``signoff/sram.toml``) and
       ``slice_so_over_dl`` (``signoff/slice.toml``).

5. Repairs found at the review of the first cut
===============================================

The last table holds the repairs that the review of the first cut asked for.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - C1
     - ngspice stopped with "Timestep too small" at the internal node of the bench's CLK buffer:
       ``crit_path`` seed 3 at tt at 371 ns, and the planted fault's ``access`` at tt at 91 ns.
     - high
     - The benches drive every input from its source through the framer driver's output resistance
       (kit ``Rparasitic``, 1 kohm) and the pin's wire (kit ``cparasitic``, 5 fF) in place of a kit
       buffer. Nothing in the macro changed.
     - ``make regressions`` runs both cases again; both ran through in run E (``crit_path`` seed 3,
       0 errors; the fault's ``access`` at tt, caught). A stop at the CLK pin is still possible, so
       ``tools/split_bench.py`` runs a stopped part once more with a smaller step and counts it.
   * - C2
     - CI took 44.8 minutes, ``crit_path`` 80 % of its CPU.
     - medium
     - ``crit_path`` reads each word once (``full_array`` reads every word twice), runs its two
       patterns as two decks side by side, and lets the error control pick the step.
     - Run E; ``doc/design-notes.md``, section 7.
   * - C3
     - ``wake`` started from a failed operating point (singular matrix, gmin stepping).
     - medium
     - The deck sets VDDP to 0 V (the collapsed rail) and every retained cell with ``.ic``.
     - ``wake`` at five corners; its log holds no gmin stepping.
   * - C4
     - The offset search printed a figure when its range ends did not decide 0 and 1.
     - high
     - The search prints no ``offset_mv`` then, so the run fails.
     - ``tests/test_offset_search.py`` runs the undecided case ``tests/cases/sa_offset_undecided.sp``.
   * - C5
     - The review table was kept outside its document.
     - low
     - This file.
     - None needed.
   * - C6
     - Files out of the house style.
     - low
     - The files touched in this work follow it.
     - None: a reading, not a run.
   * - C7
     - With no step cap, ngspice flipped a retained cell inside 0.3 to 0.4 ns steps: ``crit_path`` at
       ff, 1.08 V, 105 C read 7 wrong bits.
     - high
     - The functional benches keep a 100 ps largest step.
     - ``make crossings``: ``crit_path`` at all eight crossings, 0 errors (``doc/crossings.md``).
   * - C8
     - The drawn slice balanced at -15.4 mV without mismatch, so the known-answer offset decks missed.
     - medium
     - Fixed: X and XB drawn alike (one track span, the input pair's drains inward, SO and SOB on
       adjacent slots away from the pair); -1.1 to -1.5 mV over the corners (``doc/design-notes.md``,
       section 4).
     - Rows ``sa_offset_kat_pos`` and ``sa_offset_kat_neg`` at tt, met in run J (18.87 and -21.15 mV);
       goal ``sa_offset_kat_span``.

6. Findings of the third round: the core drawn to pitch
=======================================================

The next table holds the third round's findings on the drawn cell, array, slice and core. Run K is the
``.ci/run`` on a clean clone named in ``doc/datasheet.md``; its figures are in the datasheet and the
README's table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - D1
     - A cell whose ties sit in tap rows fails the latch-up rules alone and leaves two floating wells
       in LVS; the kit excuses this only for its own SRAM cell names.
     - high
     - ``layout/bitcell.py`` draws a substrate and an n-well tie on each corner of the cell, whole in
       the cell and overlapped by its mirrored neighbours; the cell is named ``bitcell``, under the
       kit's ordinary rules with no SRAM marker.
     - ``signoff/bitcell.toml``: DRC and LVS of the cell alone; ``signoff/array.toml``: DRC and LVS of
       the 3 x 3 tile and the 16 x 16 array (run K).
   * - D2
     - The 240 CPU-minute budget is not reached by the work as planned (300 measured at the stage's
       start, about 315 to 335 at its end).
     - medium
     - The named cuts (V9): the functional decks load Q with the register's input capacitance, a
       bench starts one ngspice at a time, the MPSA fault runs once (``signoff/slice.toml``), and
       ``wake``'s 50 ps step only on a retry; each step's CPU is printed in the CI log.
     - Run K's CPU per step in its log; ``budget:ci_time`` stays open in ``signoff/pending`` with its
       figures and the 2-core projection.
   * - D3
     - The cell's margins were judged where they are not worst: read stability is worst with fast
       NMOS at low supply, which no locked corner is; the write margin had no row; WL at VDD in the
       bench is above the VDDP that drives it.
     - high
     - ``benches/bitcell_margins.sp`` on the extracted cell: read SNM at the five locked corners and at
       fs_low_hot, ff_low_hot and fs_high_cold; write margin with WL at VDD less the header's 60 mV.
     - Rows ``snm_q_high``, ``snm_q_low`` (``signoff/bitcell.toml``, eight corners) and ``write_bl``,
       ``write_blb`` (``signoff/sram.toml``, five corners), run K.
   * - D4
     - The smaller lobe's mean over sigma is folded, and writing only through BL never sees a cell that
       fails through BLB.
     - medium
     - Each lobe and each write side is recorded for every seed and held on its own to sigma over mean
       at most 0.1667 (a mean of 6 sigma); a closed lobe reads negative, so the lobes' rows also carry
       ``min = 0``.
     - Rows ``snm_q_high_spread``, ``snm_q_low_spread`` (40 seeds at ff_low_hot) and
       ``write_bl_spread``, ``write_blb_spread`` (40 seeds at sf_cold), run K.
   * - D5
     - The cell's height sets the decoder's pitch, which no standard-cell row meets.
     - medium
     - The drawn cell's row pitch is 2.20 um; the decoder, its drivers and clamps are to be drawn at it
       as custom blocks in stage 3.
     - None yet: open with stage 3 (the decoder's layout abutting the array's WL pins).

7. Repairs found at the review of the built macro
=================================================

The last table holds the repairs that the review of the built macro asked for.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - V1
     - The sense slice is 23.0 um wide for two columns of 2.84 um cells, so it cannot sit under the
       array.
     - high
     - ``layout/sense_slice.py`` draws the slice two cells wide (5.68 x 28.58 um) in four rows by well,
       with its bit lines entering on the array's Metal2 tracks, read from the cell's layout;
       ``layout/core.py`` places the array over eight slices by abutment.
     - DRC and LVS of the slice (``signoff/slice.toml``) and of the core (``signoff/core.toml``), run L;
       rows ``sa_offset_nominal`` and ``sa_offset_budget`` (``signoff/sram.toml``).
   * - V2
     - The cell behind every bit-line load had never been drawn, and nothing bounded its read
       stability or writability under mismatch.
     - high
     - The cell resized (pull-up L 0.25 um, pull-down 0.60 um), drawn and extracted; every bench of
       ``signoff/sram.toml`` simulates the extracted cell, and the lumped loads take its extracted
       share (``cells/bitcell_loads.txt``, held by ``[[rebuilt]]`` in ``signoff/array.toml``).
     - D1, D3 and D4 above; ``access_budget`` (at most 3.3 ns) and every row of ``signoff/sram.toml``
       on the extracted cell in run K.
   * - V3
     - The sequencer decides entry at a CLK fall, so a CE that settles after the fall loses its
       access: WLOFF rose and the write at the next rise was refused.
     - medium
     - The datasheet's timing rules: CE and SLEEP come from the framer's flops and settle within
       0.5 ns of the CLK rise.
     - ``seq_bench`` flags any CE or SLEEP change later than 0.5 ns after a rise and runs one
       deliberate late CE, which must be flagged and refused (``late_ce_flagged``,
       ``late_ce_refused``), on the RTL and the routed netlist.
   * - V4
     - A reset released shortly before a CLK fall let WLOFF fall 0 to 3.5 ns after PD, before VDDP
       recovers; ``seq_reset`` counted only unknowns and the reset state.
     - high
     - A release acts like a wake: reset leaves ``asleep`` low, PD holds until the first CLK edge after
       the release and WLOFF falls only at a fall with PD already low; the datasheet states when
       RST_N may be released.
     - ``seq_reset.pd_to_wloff_ps`` with rows ``seq_reset_recovery`` and ``seq_routed_recovery`` (at
       least 4850 ps, the rail's recovery); the patch ``tests/cases/seq_release_wloff_early.patch``
       fails it.
   * - V5
     - The model checked no clock: a 1 ns period read and wrote correctly.
     - medium
     - The model requires a period of at least 10 ns and CLK high and low of at least 4.5 ns each; an
       access in a cycle that breaks one is lost.
     - ``tests/cases/model_fast_clock.txt``, ``model_short_high.txt`` and ``model_short_low.txt`` are
       flagged with their messages and read unknown; ``model_clock_limits.txt`` reads right
       (``tests/test_model_check.py``).
   * - V6
     - ``model_access`` compared the model with a cut of the access deck, never with the access row;
       ``model_split`` equalled the block run's split by construction; the parameters of the other
       corners existed only in run logs.
     - medium
     - A goal holds ``model_access_time`` over ``access`` within 0.9 to 1.1; one parameter set a corner
       is committed in ``model/parameters/`` and held by ``[[rebuilt]]`` to the set that ``make
       model-parameters`` writes; row ``model_split_cut`` compares the model's split with the cut's,
       and ``model_split`` says that it restates the block run.
     - Goal ``model_access_over_access`` and rows ``model_split_cut`` and ``model_split`` in run K;
       ``rebuilt`` of ``signoff/sram.toml``.
   * - V7
     - ``vddp_drift_mv``, ``vdd_min_v`` and ``clamp_share_pct`` were printed, judged by no row and
       cited as coverage; the wake's in-rush was reported nowhere.
     - medium
     - Own rows ``pd_settled`` (VDDP's drift at most 0.5 mV), ``wake_vdd_min`` (at least 95 % of the
       supply), ``clamp_energy`` (the plan's 0.6 pJ budget line), ``wake_inrush_peak`` (at most 15 mA)
       and ``wake_inrush_slope`` (at most 100 mA/ns); the datasheet states them.
     - The five rows in run K; ``clamp_energy`` is not met (0.71 pJ at tt, ``signoff sim`` of
       ``power``, 2026-12-25) and stays open in ``signoff/pending`` until the word line ends at SAE
       (stage 3). The measurements' tests are in ``tests/test_measure.py`` (``InRush``,
       ``WordLines``).
   * - V8
     - ``power`` read row 0 every cycle, so the address flops, the predecoder and a change of word
       line never switched.
     - medium
     - ``power`` reads a new row every cycle, A0 every other read and new data every read; each read's
       word-line width is taken on its own selected row.
     - ``read_power`` and ``clamp_energy`` at tt in run K.
   * - V9
     - CI's CPU: a 2-core machine cannot land CI (133 min, 259 CPU-min with its affinity set to two
       cores).
     - high
     - The cuts of D2.
     - Run K's CPU per step; ``budget:ci_time`` in ``signoff/pending``.
   * - V10
     - The README pointed elsewhere for its results.
     - low
     - The README's table of results (each row's worst figure, limit, margin and corner, and the run),
       generated with the datasheet by ``tools/datasheet.py`` from ``doc/results.in.md``.
     - ``tests/test_datasheet.py``; ``make datasheet`` from run K.


8. Findings of the fourth round: the drawn cell and array, and the read as the waveforms show it
================================================================================================

The last table holds the fourth round's findings. E1 to E5 and E9 are repaired in the slice-and-core
stage; E6 to E8 and E10 stay open for stage 3 with the fourth round's figures. Run L is the ``.ci/run``
on a clean clone named in ``doc/datasheet.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - E1
     - ``array_crit``'s lump devices kept the kit's ``pre_layout=1`` (15 access gates: 13.20 fF of gate
       and 3.94 fF of junction, against 10.12 and 3.46 fF extracted), their W and L were literals of
       the generator, their wire was ``cparasitic``, which scales with the cap corner while extracted
       capacitors do not, and the simulated row was the edge row WL15, 12 % lighter in wire than an
       inner one.
     - medium
     - ``tools/gen_array.py``: lump devices at ``pre_layout=0`` with the access device's W and L read
       from ``cells/bitcell.sp``; plain capacitors from ``cells/bitcell_loads.txt``; row 15 given the
       rest of an inner row's wire as a plain capacitor (``doc/design-notes.md``, section 2).
     - Rows ``array_crit_bl_cap`` and ``array_crit_wl_cap`` (``signoff/array.toml``, bench
       ``array_caps``, a charge step on both netlists), at most 3 % at every corner (run L).
   * - E2
     - The array's lowest n-well (VDD) starts 1.32 um above the seam and its ties reach 0.18 um
       (Activ) and 0.26 um (pSD) into the slice; NW.b1 asks 1.8 um between wells on different nets.
     - high
     - The slice's top edge drawn as the cell's mirror (VSS rail and ties on the seam); its VDDP well
       placed NW.b1 below the array's lowest n-well, read from the cell's layout; its wells run across
       its side edges. The kit's DRC deck as sign-off runs it does not judge NW.b1, so an own check of
       the core's wells stands in (``signoff/pending``).
     - DRC of the core (``signoff/core.toml``, run L); row ``core_well_spacing``.
   * - E3
     - A flattened core's repeated labels would short the array's bit lines through the slices'
       ``BL0`` labels and hide an open at a seam behind repeated ``SAE`` labels.
     - high
     - ``layout/core.py`` clears every label of the placed array and slices and labels only the core's
       ports, at the top level.
     - LVS of the core (``signoff/core.toml``, run L); the planted fault
       ``core_bit_line_broken_at_seam``, which LVS catches.
   * - E4
     - BLB faced a VDD shield that carried 60 % of its wire capacitance (0.535 of 0.887 fF a cell):
       a step between VDD and VSS entered every column as a split of one sign.
     - medium
     - Both shields on VSS; the VDD rails of the row pairs joined by a Metal4 strap along the column
       (``layout/bitcell.py``).
     - The extracted 3 x 3 tile's centre cell: BL and BLB 0.911 fF a cell, 0.056 fF (6.1 %) of it to
       VDD (``doc/design-notes.md``, section 2); DRC and LVS of the cell, tile and array
       (``signoff/bitcell.toml``, ``signoff/array.toml``, run L).
   * - E5
     - Sign-off's extraction writes plain capacitors, the same at every corner, while the kit scales
       extracted capacitance by 0.9 and 1.1 at its bcs and wcs cap corners.
     - medium
     - A ``tool:`` row in ``signoff/pending``; the ``access`` bench rerun on extracted netlists whose
       capacitors are scaled by 1.1 stands in.
     - Row ``access_cap_wcs`` at ss_hot and ss_cold against the 4.0 ns limit (``signoff/sram.toml``,
       run L).
   * - E6
     - SAE is 0.3 to 0.5 ns late and the word line outlives it: split at SAE 468 to 533 mV (tt,
       ss_hot) and 374 to 403 mV (sf_cold) against 35 mV needed; the far word line falls 0.46 ns (tt)
       to 0.79 ns (ss_hot) after SAE; ``clamp_energy`` 0.707 pJ against 0.6 pJ.
     - medium
     - None yet: stage 3 times SAE and ends the word line at it.
     - Open: ``sram:spec:clamp_energy`` in ``signoff/pending``; stage 3's rows.
   * - E7
     - "SAE at 100 to 150 mV of bit-line split, word line ended at SAE" is unsafe as written: the
       data lines carry 43 to 55 % of the bit lines' split, a 6-sigma weak cell leaves 36 to 42 mV
       there at 100 mV, and the offset is measured with a settled step, not a ramp.
     - medium
     - None yet: stage 3 times SAE for at least 150 mV of bit-line split at sf_cold, judged on the
       data lines with a 6-sigma weak cell, and measures the offset with a ramp.
     - Open: stage 3's rows.
   * - E8
     - CLK to the far word line takes 1.76 to 1.80 ns at ss_hot and ss_cold against the plan's
       1.2 ns; ``access_budget`` keeps 0.19 ns.
     - medium
     - None yet: the decoder drawn at the row pitch in stage 3 with its own budget line.
     - Open: stage 3's rows.
   * - E9
     - ``cells/precharge.sp`` said the clamped line droops tens of mV, where it droops 220 to 270 mV
       (to 0.84 V at ss_hot), 70 mV of it VDDP's sag; ``bl_held_min``'s reason named a trip at half the
       supply, where the droop lowers the half-selected cell's disturbance.
     - low
     - The comment and the reason say what the waveforms show.
     - ``cells/precharge.sp`` and ``signoff/sram.toml`` as committed; row ``bl_held_min`` (run L).
   * - E10
     - The write's word-line pulse is about four times what the flip needs: the cell flips 0.41 to
       0.45 ns after the word line rises at sf_cold and ss_cold, which stays on 1.3 to 1.9 ns longer.
     - low
     - None yet: stage 3 may shorten it for energy; a 100 mV word-line drop would take the write
       margin to 0.199 VDD.
     - Open: stage 3's rows.

The fourth round also asked for the repairs below, which carry no id; the table names each by its
subject.

.. list-table::
   :header-rows: 1
   :widths: 12 28 7 28 25

   * - subject
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - clamp text
     - ``clamp_energy``'s pending text said the word line ends about 0.25 ns after SAE, which is WLEN's
       fall.
     - low
     - The text gives the far word line's fall, 0.46 ns (tt) to 0.79 ns (ss_hot) after SAE.
     - ``signoff/pending`` as committed.
   * - Q after a release
     - Q pulses to about 0.67 V for about 1.5 ns after a release at ss_hot: the isolation follows PD
       while the output latch comes up with VDDP.
     - medium
     - Bounded by a row: every crossing of half the supply by Q comes at least 1 ns before READY.
       Isolating on WLOFF was tried and dropped, since WLOFF clears Q before the framer takes the last
       read of an entry (``doc/design-notes.md``, section 6).
     - Row ``wake_q_quiet`` (``signoff/sram.toml``, run L).
   * - wake plot
     - The wake plot's title was clipped at its right edge.
     - low
     - A shorter title in ``tools/plots.py``.
     - ``doc/wake_waveform.png`` from run L.
   * - make plots
     - ``make plots`` failed for a user whose Python lacks Matplotlib.
     - low
     - The target installs Matplotlib into a virtual environment under ``build/``.
     - ``make plots`` on run L.
   * - crossings
     - ``doc/crossings.md`` held schematic runs of 2026-12-24.
     - low
     - ``make crossings`` rerun on the drawn cell and slice.
     - ``doc/crossings.md`` as committed, with its run named.
   * - CI time
     - Run K took 268 CPU-min on a busier machine; the review's clean-clone run took 225.6 CPU-min.
     - medium
     - ``budget:ci_time`` stays open only while the last clean-clone run misses 240 CPU-min; run L
       took 239.6 CPU-min and 57.2 min of wall time, so the row is gone.
     - Run L's CPU per configuration in its log (``doc/design-notes.md``, section 7).
