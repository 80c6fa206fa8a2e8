# Design notes: failures met, their causes and fixes

## 1. Scope
Each entry below is a design failure met while building the macro, with its cause and its fix. Figures
are from runs of `signoff sim` or `signoff run`, each with its bench, corner and date named; "schematic"
means every block as its transistor netlist, "extracted" means the sense slice (and, from run K on, the
bit cell) as extracted from its layout and the other blocks as schematics.

## 2. Bit cell and array
- **A bench ran over 12 minutes at ss_cold (`decoder_delay`).** Cause: the 256 cells had no initial
  state, so the operating point left them metastable (about 100 uA from VDD at the start) and they
  resolved very slowly at cold. Fix: every bench that holds the array sets each cell's storage nodes with
  `.ic` (a checkerboard or the bench's pattern); the run then takes about 35 s a corner.
- **A write time read 1.14 ns (`bitcell_write`).** Cause: with `uic` a buffer's internal node started at
  0 V, so the word line glitched at t = 0 and the measure triggered on it. Fix: initial conditions go
  through the operating point (no `uic`), and the measure starts after the set-up.
- **Longer cell devices leaked more, not less, at ff_hot** (3.1 nA a cell at L = 0.13 um, 5.1 nA at
  0.18 um, 9.2 nA at 0.26 um, operating point, all six devices lengthened). The NMOS stay at minimum
  length; the pull-up's longer L below leaks less.
- **The schematic cell was hard to write.** A DC sweep of a flat copy of the first cell (pull-down
  0.50/0.13, pull-up 0.15/0.13, access 0.30/0.13) flipped only below 185 mV on BL at sf_cold with WL
  60 mV under VDD, 0.17 VDD against the plan's 0.2 VDD; its read SNM was 178 mV at fs, 1.08 V, 105 C
  (2026-12-25, 08:25 UTC, outside the project's benches). Cause: the minimum pull-up against a
  minimum-length access device. Fix: the pull-up's L went to 0.25 um, which weakens it, and the
  pull-down to 0.60 um to win back the read margin that the weaker pull-up costs. Among the eight
  sizings swept the kept one gave 255 mV (0.236 VDD) and 160 mV at ff, 1.08 V, 105 C, and leaked
  4.0 nA at ff_hot against 4.4 nA (operating point, bit lines at 0 V). The project's bench,
  `benches/bitcell_margins.sp`, gives 0.237 VDD at sf_cold and 160.1 mV at ff_low_hot on the extracted cell (`signoff run signoff/bitcell.toml --only spec`, 08:50 UTC).
- **Neighbouring columns' bit lines coupled.** In the first drawn cell (2.55 um wide) mirrored columns
  put BL beside the next column's BL 0.28 um apart, 0.44 of its 0.79 fF a cell; on the extracted array a
  floating precharged bit line moved 43.0 % of its neighbour's swing. Fix: Metal2 shields on the cell's
  column edges, VSS on one and VDD on the other, each joined to its rail: the cell is 2.84 um wide, the
  bit line 0.894 fF a cell, and the move 2.6 to 2.7 % over the five corners (row
  `array_bl_crosstalk`, `signoff run signoff/array.toml`, 2026-12-25 09:20 UTC). The split at SAE at tt
  fell from 617 to 506 mV with the heavier lines (`access`, extracted cell, 09:00 and 09:17 UTC); access
  did not move (1.879 ns).
- **BLB's shield sat on VDD.** With one shield on VSS and the other on VDD, BLB took 0.535 of its
  0.887 fF a cell from VDD, so a step between the supplies during a read entered every column as a
  split of one sign. Fix: both shields on VSS, joined to the lower rail; the VDD rails of the row pairs,
  which met through the old VDD shield, are joined by a Metal4 strap along the column at the cell's
  centre on a Via1 to Via3 stack. The centre column of the extracted 3 x 3 tile (`signoff extract
  signoff/array.toml bitcell_tile`, 2026-12-25 16:55 UTC) gives, a cell, this split of each line's
  capacitance.

  | line | total, fF | to VSS, fF | to VDD, fF | to VDD, share |
  |---|---|---|---|---|
  | BL  | 0.9113 | 0.5504 | 0.0555 | 6.1 % |
  | BLB | 0.9112 | 0.5504 | 0.0555 | 6.1 % |
  | WL  | 1.4487 | 0.5542 | 0.0752 | 5.2 % |

  The rest of each bit line's capacitance is to the cell's storage nodes (0.135 fF to Q or QB), the
  word lines (0.093 fF), the other bit line of the column (0.037 fF) and the next column's bit line
  past the shield (0.030 fF).
- **The lumped array matched the drawn one only by luck.** `array_crit`'s lump devices kept the kit's
  `pre_layout=1`, their wire was `cparasitic`, which scales with the cap corner while extracted
  capacitors do not, and its simulated row, WL15, is an edge row with no word line beyond its VSS edge.
  A charge step on both netlists at tt (`array_caps`, cells storing 0; the bit line steps 0.3 V down
  from VDD with its word line low, the word line from 0 to VDD with the bit lines at VDD) gives, on the
  extracted `array16x16`, BL14 18.25 fF, BL15 (edge column) 17.95 fF, WL14 (inner row) 32.67 fF and
  WL15 (edge row) 29.08 fF. The old lumps gave BL14 18.51 fF (+1.4 %), WL14 36.23 fF (+10.9 %) and
  WL15 29.85 fF (-8.6 % against an inner row). Fix: lump devices at `pre_layout=0` with the access
  device's W and L read from `cells/bitcell.sp`, plain capacitors, and row 15 given the rest of an inner
  row's wire, 16 x (1.4487 - 1.2641) fF to VSS (a lone extracted cell holds 1.2641 fF of WL wire). All
  15 Q-side gates lumped at VSS made WL14 3.2 to 4.0 % heavier than drawn; the Q-side device is
  saturated with Q about 0.1 V up in a read, so 5 of the 15 sit at VSS and the rest at VDD. Now BL14
  is +0.22 %, BL15 +0.99 %, BLB15 -0.64 %, WL14 +0.24 % and WL15 +0.40 % against the drawn row 14, and
  the worst over the five corners 1.00 % (BL) and 0.46 % (WL) (rows `array_crit_bl_cap` and
  `array_crit_wl_cap`, `signoff run signoff/array.toml`, 2026-12-25 17:40 UTC). Access at ss_hot moved
  from 3.216 to 3.220 ns and the bit-line split at SAE from 560 to 540 mV (`signoff sim
  signoff/sram.toml access`, the slice before it was drawn at pitch).
- **Summed current samples misread a charge by up to 3 %** with the time step. The `array_caps` bench
  integrates a meter's current in the simulator instead; a 2 ps and a 10 ps step then agree to four
  digits.
- **A lone cell failed latch-up and left floating wells** when its ties were meant to sit in tap rows.
  Fix: a tie square on each corner of the cell, whole in it and overlapped by the mirrored neighbours;
  the cell passes DRC and LVS alone (`signoff/bitcell.toml`).
- **A lobe that closes reads negative,** and a sigma over a negative mean meets a lone max. The two read
  margin spread rows carry `min = 0` beside their `max`.
- **The 6-sigma rows measure from zero, not from the 0.2 VDD floor.** At sf_cold 2 of 80 write seeds
  (schematic, both sides) fell below 0.2 VDD, about 2.3 sigma under a mean of 14 sigma; at ff_low_hot
  the 120 mV read floor sits about 3.2 sigma under the mean. Both rows are met as written.

## 3. Control and clocking
- **Hold race at ss_cold (`ctrl_timing`).** The clock gate (187 ps in a first cut) took longer than the
  framer's 150 ps launch plus the bench's input buffer of that time, so WE and A0 reached the flops 41 ps before CLKP and the
  gated delay T1 was only 1.10 x the flop's clock-to-Q. Fix: a wider clock gate (90 ps tt, 144 ps
  ss_cold) and a delay on D inside the input flop; T1 is now at least 1.68 x clock-to-Q at every corner.
- **A gate's input shorted to its output.** SPICE ignores case, so a NAND's output `wdn` was the net of its
  input `WDN`; WDEN rose only after WLEN fell. Fix: distinct names.
- **First control far too slow** (T1 0.68 ns, SAE 1.84 ns at tt). Cause: minimum inverters driving about
  15 fF at the chain taps. Fix: tapered drivers on T1, SAE and the read-end tap, and stage counts set from
  measured per-stage delays.
- **Slow Q fall (0.37 ns at tt, `out_latch`).** QIB rose only through the weak keeper. Fix: clocked PMOS
  pull-up stacks in the SR latch and a wider NMOS in the isolation NOR (0.21 ns).

## 4. Sense amplifier and the drawn slice
- **The early split would not survive drawn wire on SO and SOB.** The ratio of the MPSA's output split to
  the data-line split just before SAE is set by the transfer PMOS's lag into SO's capacitance: 0.57 at
  tt with no wire on SO (schematic, 2026-12-24). Fix, before drawing: the transfer PMOS XPT and XPTB
  went from 0.6 um to 1.0 um. On the schematic the ratio rose to 0.61 at tt (`access`, 16:46 UTC).
- **The drawn data lines carried 15 to 20 fF, not the 1 fF estimated.** In the first floorplan the
  column selects and the write driver sat apart in the slice's middle row, so DL and DLB crossed it, and
  SO and SOB crossed a ten-track channel between the amplifier's rows (3.9 and 4.0 fF). The split at
  SAE fell from 769 mV on the schematic to 563 mV extracted at tt (`access`, 16:46 and 16:59 UTC). Fix:
  the column-select PMOS joined the data-line precharge and the write driver in one row, the neighbouring
  rows share their channels, and a VSS track runs between DL and DLB: DL 12.0 fF, DLB 12.6 fF, SO 3.2 fF,
  SOB 3.3 fF (extracted, `signoff run signoff/slice.toml`, 17:33 UTC). The split at SAE is then 637 mV
  at tt and the early-split ratio 0.65 (`access`, extracted, 17:37 UTC); access is unchanged, since SAE
  is timed by the control chain. The budgets of 1 to 2 fF on SO and SOB are not met.

- **The drawn slice had an offset of its own, from the wiring of X and XB.** The known-answer offset
  decks read +4.59 and -35.43 mV at tt in run E, where the schematic gave +20.2 and -19.8 mV: the
  extracted slice balanced at -15.4 mV without mismatch, and the 40 mismatch samples averaged -14.9 mV
  (sigma 6.08 mV). Cause: the latch's internal nodes were drawn unequal. X carried 5.20 fF and XB
  4.15 fF; X's strips sat at the outer ends of the input pair beside the dummies' VSS strips, its track
  was 1.5 um longer, and it ran two slots above SOB. With every coupling capacitor of X and XB removed
  from the extracted netlist the same deck read 19.33 mV (-0.7 mV of offset), while the data-line
  couplings moved it by under 2 mV; one femtofarad of imbalance on X/XB is worth about 10 to 14 mV.
  Fix, in three steps run with `signoff sim signoff/sram.toml sa_offset_kat_pos --corner tt` on the
  extracted slice (2026-12-25, 02:00 to 02:10 UTC):
  1. X and XB tracks over one common span, and X above XB: -14.5 mV, then -7.5 mV.
  2. The input pair's drains turned inward (each X and XB strip beside one T strip and one strip of
     the other side) and an empty slot between SOB and the pair: -5.0 mV. Swapping the equaliser's
     strips changed nothing.
  3. SO and SOB on adjacent slots of their own, with VSS, then an empty slot, between them and the
     X/XB pair. The order of each pair decides the sign: SO below SOB with X below XB gave -7.0 mV,
     SOB below SO with XB below X +3.2 mV, SOB below SO with X below XB -1.1 mV (kept), and a VSS
     track next to XB +11.2 mV.

  The kept order reads +18.87 and -21.15 mV in the two known-answer decks at tt, and +18.78, +18.65,
  +18.50 and +19.15 mV in the positive deck at ss_cold, ss_hot, ff_hot and sf_cold: an offset of
  -1.1 to -1.5 mV over the corners. The slice grew from 23.00 x 23.88 um to 23.00 x 24.76 um (two more
  slots), and still passes DRC and LVS (`signoff run signoff/slice.toml`, 02:10 UTC). A shield of VSS
  on both sides of the X/XB pair also balanced it but raised X and XB to 8.9 and 8.3 fF, and was not
  kept. In run J (the `.ci/run` on a clean clone of 2026-12-25, 02:14 UTC) the 40 mismatch samples
  average +0.11 mV with a sigma of 5.82 mV, and the worst split at SAE, 473.7 mV at sf_cold, is 81 times
  that sigma.

- **The slice was 23.0 um wide for two 2.84 um columns, so it could not sit under the array.** It is
  now drawn 5.68 x 28.58 um (the plan's estimate was 20.6 um tall) from plain shapes in four rows by
  well: VDDP (precharge, hold PMOS, inverter), NMOS (write driver, column selects), VDD (column selects,
  amplifier PMOS) and NMOS (amplifier). The amplifier's NMOS are two elements of one Activ each (SO,
  latch, X, input, T, input, XB, latch, SOB), the second mirrored, so that both pairs lie A B B A along
  the column between dummy poly lines; each element, and each pair of the amplifier's PMOS, is alike
  under a turn by 180 degrees that swaps the sides, and each pair's columns are drawn to one length.
  Extracted, X and XB carry 3.338 and 3.342 fF of wire, SO and SOB 7.906 and 7.898 fF, DL and DLB
  13.644 and 13.622 fF (`signoff extract signoff/slice.toml sense_slice`, 2026-12-25). Without
  mismatch the offset is +0.23, -0.06, +0.15, +0.05 and +0.14 mV at tt, ss_hot, ss_cold, ff_hot and
  sf_cold (`signoff sim signoff/sram.toml sa_offset --samples 0`); 40 seeds at tt give a sigma of 7.69 mV and a mean of
  +0.68 mV, where the schematic gives 6.90 mV. The early-split ratio of `access` is 0.616 to 0.686 and
  access 3.215 ns at ss_hot and 3.235 ns at ss_cold; `signoff run signoff/slice.toml` passes (2026-12-25,
  18:19 UTC). Two traps met on the way: Magic reads Via1 through a closing of about 0.11 um, so the
  vias of X and XB, exactly a via space apart, were joined in LVS while KLayout's DRC passed them; and
  the kit's DRC deck did not flag NW.b1 between a VDD and a VDDP well planted 1.5 um apart, so the
  VDDP well keeps 1.80 um from the array's wells by construction, measured on three slices under a
  piece of the array. The deck's connectivity joins Cont to Activ that is not cut at the gates, so
  every source meets its drain and all the core's wells form one net; the own row
  `core_well_spacing` (`tools/well_spacing.py`) joins each well to a port label through its taps and
  reads 1.800 um on the core, and 1.4 um with the slices moved 0.4 um up.

- **Would the lumped benches stand for the drawn core?** `core_read` reads the farthest row through the
  extracted core (the array over eight slices by abutment) and, on the same ideal sources, through
  `array_crit` with the extracted cells and slices; the controls follow the macro's tt timing at every
  corner. The data lines' split at SAE, worst over both reads and the eight bits, reads as follows
  (`signoff run signoff/core.toml`, 2026-12-25 17:48 UTC, extracted): the lumped netlist reads 0.7 to
  1.6 % high, well inside the 3 % to which `array_crit`'s loads are held.

  | corner | extracted core, mV | array_crit, mV | difference, mV |
  |---|---|---|---|
  | tt      | 333.2 | 338.0 | -4.8 |
  | ss_hot  | 183.1 | 185.2 | -2.1 |
  | ss_cold | 181.7 | 183.0 | -1.3 |
  | ff_hot  | 523.4 | 528.8 | -5.4 |
  | sf_cold | 219.5 | 220.9 | -1.5 |

- **A flattened core's repeated labels would join nets.** Sign-off's LVS flattens the core and Magic
  joins unconnected shapes that carry the same text, so the slices' `BL0` labels would short the
  array's BL0, BL2, ... BL14. `layout/core.py` clears every text in its copies of the array and slice
  and labels only the core's ports; the planted fault `core_bit_line_broken_at_seam`, a bit line's
  Metal2 cut under the seam in one slice, then fails LVS (661 nets against 660).

## 5. Benches and simulation
- **The access bench took 6 min 18 s for 150 ns at tt** (sram_crit, about 1,700 devices, `method=gear
  reltol=1e-4`, tstep 50 ps). A 40 ns cut of the same deck took about 96 s as it was, 64 s with
  reltol=1e-3, 38 s with reltol=1e-3 and KLU, and 28 s with a 200 ps tstep as well. The configuration now
  uses `method=gear reltol=1e-3 klu`, with tstep 100 ps in the timed benches and 200 ps in the long
  functional ones.
- **signoff refused a mismatch row that printed only counts.** In run E `checkerboard_mismatch` read 0
  errors and 62 bits in each of its 10 seeds, and signoff called it an error, since equal counts show
  nothing of mismatch acting. The split command bench now prints `q_latest_ns` (the latest Q crossing
  after an edge, from `measure.latest_q_time`) beside the counts.
- **`crit_path` aborted under mismatch** ("Timestep too small" at 361 ns, in the bench's CLK buffer, seeds 4
  and 7 at tt, `method=gear reltol=1e-3 klu`). `rshunt=1e12` did not help; reltol=1e-4 passed but at about
  2.2 s of CPU a simulated ns, twice the cost. Cause: the bench's supply resistor was the kit's `rsil`
  device, whose model warned of current and voltage limits at the supply's current peaks. Fix: the
  bench supply resistor of every macro bench is the kit's plain `Rparasitic` (3 ohm); the seed-4 deck cut
  at 370 ns then ran through in 6 min 25 s (the `rsil` deck aborted at 7 min 3 s).
- **ngspice stopped with "Timestep too small" at the bench's CLK buffer.** In the first cut every input
  reached the macro through a kit buffer. Runs stopped at that buffer's internal node while it sat at a
  rail: `crit_path` seed 3 at tt at 371 ns, the planted fault's `access` at tt at 91 ns, and others before
  them with `sg13g2_buf_4`. The stop repeated exactly, moved with the step limit, the tolerances and the
  stop time, and followed the CLK buffer whichever kit cell it was. Fix, in the benches alone: each input
  is its source through the framer driver's output resistance (kit `Rparasitic`, 1 kohm, between a kit
  buf_2 and buf_4 by their Liberty delay slopes) and the pin's wire (kit `cparasitic`, 5 fF). Both
  stopped cases then ran through (`signoff sim`, 2026-12-24 16:24 to 16:36 UTC): the fault's `access` at
  tt read `mpsa_early_split` -35.0 mV (caught), and `crit_path` seed 3 at tt gave 0 errors and 62 bits.
  `make regressions` runs both cases again.
- **The stop at the CLK pin is still possible.** With the buffers gone, runs stopped at the macro's CLK
  pin itself: both `crit_path` decks at tt with `trtol=20` (52 and 271 ns), the same with CLK from a PWL
  source in place of the PULSE (116 and 152 ns), and `full_array` part 1 at tt with the default `trtol`
  and no step cap (479.95 ns, the start of a CLK rise), 2026-12-24 16:56 to 17:25 UTC. The 52 ns case
  repeats exactly in 45 s and served as a probe: `itl4` of 50 or 200, `vntol=1e-5`, `gmin=1e-11` and a
  100 ohm or 300 ohm clock driver each left the stop or moved it; `method=trap`, `abstol=1e-10` and
  `maxord=1` moved it later. At the stop the clock gate's input NMOS sat at a drain-source voltage of a
  few microvolts changing sign step to step, as the buffer's devices did in the first cut: the kit's MOS
  model fails Newton's iteration there. No setting removed it, so the split command bench
  (`tools/split_bench.py`) runs a part that stops once more with its largest step cut from 100 ps to
  50 ps, and prints the count as `retried_parts`; a second stop fails the bench. Its tests plant both
  cases with a stand-in for ngspice.
- **Large steps flipped a retained cell.** With no step cap (to save time), `crit_path` at the crossing
  ff, 1.08 V, 105 C read 7 wrong bits: cell row 15, column 1 lost its 1 at 242.8 ns while its word line
  was at 0 V, inside steps of 0.28 and 0.41 ns (`make crossings`, 17:11 UTC). The same deck with a
  100 ps largest step held the cell and read every bit right (18:06 UTC). The functional benches keep the
  100 ps cap; `trtol` stays at its default.
- **`wake` started from a failed operating point.** With the header off, VDDP hangs on leakage alone:
  the operating point met a singular matrix and went through gmin stepping, leaving the periphery's
  latches unsettled. Fix: the deck sets VDDP to 0 V (the collapsed rail) and every retained cell with
  `.ic`; the log of the same run at tt then shows neither (16:36 UTC), and `t_wake_ns` read 11.70 ns
  against 11.77 ns before.
- **The offset search printed a figure it could not decide.** `benches/sa_offset.sp` echoed an error
  but still printed `offset_mv` when the ends of its range did not decide 0 and 1. Fix: it prints no
  figure then, so the run fails. A first test case with a +150 mV offset source did not test this: the
  source shifts the measured split as well, so the search returned 150.3 mV, a right answer. The case
  kept, `tests/cases/sa_offset_undecided.sp`, ties SO to SOB so that nothing decides; its test
  (`tests/test_offset_search.py`) fails if an offset is printed.

## 6. The timed model and the sequencer
- **The first model read 7 to 9 % fast at tt.** Its read-path block run held one bit with estimated
  loads, where SAE rose in 120 ps; in the short transistor cut of `sram_crit` it rose in 280 ps, loaded by
  all eight slices. Fix: the read-path run of `model_check` holds the eight slices, latches and isolation
  gates, the 15 flops, the decoder and row 15 of the array (about 65 % of the cut's devices), fed through
  the header; the model then tracks the cut within 1.5 % at every corner (`signoff sim ... model_check`,
  2026-12-24).
- **A planted slip must move a figure far enough to be seen.** The isolation NOR's pull-up pair at a
  tenth of its width (0.30 um) moved the model's access at ss_hot only to 3.85 ns, inside its 4.0 ns row;
  left at the kit's minimum (0.15 um) it reads 4.25 ns against the cut's 4.22 ns, and the fault
  `iso_pullup_minimum` is caught by `model_access_time` at ss_hot and ss_cold.
- **The sequencer's clock tree cost a third of its power-down share.** The stock flow gave 24 cells, with
  a clock tree and input buffers, and the routed sequencer asleep took 0.370 uA at ff_hot with CLK running
  (`seq_sleep`). Fix: `flow/post_cts.tcl` removes the tree's buffers (three flops need none) and the
  inputs stay unbuffered: 16 cells and 0.276 uA, under the 0.3 uA share with little margin.
- **The stock power grid did not fit.** Its rings need a core at least 54 um wide; `flow/pdn.tcl` draws
  Metal1 rails and Metal4 straps instead.
- **OpenSTA's gating check on the clock gate judges nothing.** It pairs the wrong edge of the OR2's
  inputs and reports a hold slack of 10.31 ns. By construction `hold` (asleep and SLEEP) changes only
  while CLK is high, 0.16 ns or more after its rise at the fast corner, where the OR2's output is high
  whichever input moves.
- **`wake` stopped at sf_cold once the sequencer was in it.** ngspice ended with "Timestep too small"
  at the macro's CLK pin at 201.6 ns (run G, the `.ci/run` on a clean clone started 22:23 UTC), the
  Newton failure of section 5, now in a deck that had run through at every corner without the
  sequencer. The deck's largest step was 100 ps, its tstep. Fix: a 50 ps largest step in `wake.sp`, the
  setting with which the split benches rerun a stopped part; the deck then ran through at all five
  corners (`signoff sim`, 23:15 to 23:30 UTC), for about 20 % more time a run.
- **`full_array` ran out of its 40 minutes.** In run G its four decks took 37.9 min side by side; in
  run H (the `.ci/run` on a clean clone started 23:27 UTC, the same commit but for the wake deck's step)
  they were still running at 40 min, with the other benches sharing the 8 cores, and sign-off failed the
  bench. Fix: the bench's time-out is 60 minutes; the decks are unchanged.
- **Q pulses after a release.** In `wake`, Q0 rose to about 0.75 V for about a nanosecond after PD fell
  (tt, 2026-12-24 22:08 UTC), and to about 0.67 V for about 1.5 ns at ss_hot: the isolation NOR passes
  QIB as soon as PD falls, while the output latch is still coming up with VDDP. Isolating on WLOFF was
  tried (2026-12-25 17:00 UTC) and dropped: WLOFF rises at the fall after the last read of an entry,
  so Q went to 0 before the framer's register took it, and `seq_bench` read 0 in 83 reads. Fix: the
  pulse is bounded by the row `wake_q_quiet`, which holds every crossing of half the supply by Q at
  least 1 ns before READY rises; at ss_hot the last crossing leads READY by 3.90 ns, with a peak of
  62 % of VDD (`signoff sim signoff/sram.toml wake --corner ss_hot`, 17:06 UTC, extracted cell and
  old slice). Q is defined only from an access time after the first read, as the datasheet states.

- **A late CE was lost.** The sequencer takes CE and SLEEP at the CLK fall, so a CE settling after the
  fall meets an entry already made: WLOFF rose and the write at the next rise was refused (RTL and routed
  netlist). Fix: the datasheet's rule (CE and SLEEP from the framer's flops, settled 0.5 ns after the
  rise) and a late-CE case in `seq_bench`, which the bench flags and the model refuses.
- **A reset released shortly before a CLK fall dropped WLOFF 0 to 3.5 ns after PD** (26 falls in
  `seq_reset` on the old RTL), before VDDP recovers. Cause: the reset state equalled the asleep state,
  so PD fell at the release and WLOFF at the next fall. Fix: reset leaves `asleep` low, PD holds until
  the first CLK edge after the release, and WLOFF falls only at a fall with PD already low; `seq_reset`
  prints the least PD-to-WLOFF gap, 4850 ps on the RTL and on the routed netlist.
- **The flow's mapping of that logic leaked 0.303 to 0.331 uA asleep at ff_hot** (`seq_sleep`), over
  the 0.3 uA share. Cause: one flop stored 1 while asleep, and the flow added and upsized gates. Fix:
  flops that reset low and kit gates instantiated in the RTL, 17 cells, 0.2827 uA.
- **The model accepted any clock:** a 1 ns period read and wrote correctly. Fix: a period of at least
  10 ns and CLK high and low each at least 4.5 ns, else the access is lost (Q unknown).
- **With the drawn cell, the model's split read 13 to 15 % under the cut's at ss_hot.** Cause: the
  read-path block run had lumped loads on the two columns it measures, while the cut's column 15 is real
  cells. Fix: columns 14 and 15 real in `benches/model/read_path.sp`, with the other lines' wire from
  `cells/bitcell_loads.txt`: 0.73 % at ss_hot.

## 7. Run time and CPU
The table gives each bench's runs in run E, the `.ci/run` on a clean clone of 2026-12-24 started 18:48
UTC, from the stamps of each run's files. signoff ran eight jobs at once and the command benches start
two or four ngspice processes each, so up to 18 processes shared the 8 cores and the wall times below
are longer than a run alone; the sum of a bench's process times overstates its CPU for the same reason.

| bench | runs | wall time a run | process time, all runs |
|---|---|---|---|
| full_array | 1 (four decks) | 34.2 min | 136 min |
| crit_path | 15 (two decks each) | 8.9 to 15.8 min | 418 min |
| access | 5 | 3.3 to 3.7 min | 17 min |
| wake | 5 | 3.2 to 3.7 min | 17 min |
| sa_offset | 40 | 0.3 to 0.6 min | 17 min |
| power | 1 | 5.6 min | 5.6 min |
| pd_current | 1 | 1.8 min | 1.8 min |
| slice.toml, every check and both faults | 1 | 0.4 min | about 1 min |

Run E's whole `.ci/run` took 43.4 min of wall time and 315 min of CPU (user time of the run), against
the plan's aim of 30 minutes, or 240 CPU-minutes on 8 cores. Run G, the first with the model and the
sequencer (22:23 UTC), took 53.3 min and 368 CPU-min; run J, with the rebalanced slice (2026-12-25,
02:14 UTC), took 44.1 min and 306 CPU-min, the sign-off of `sram.toml` 2185 s for its rows and 368 s
for its three faults. The new benches cost little: `model_check` about 2 CPU-min a corner (five
corners, and five again for its fault), `seq_flow` about 1 CPU-min (and once more for `make
seq-netlist`), `seq_sleep` about 13 s a corner and the logic benches seconds.

Alone at tt a `crit_path` deck of 36 edges takes about 4 min (both decks of a run side by side: 6.2 min
of wall time, 12.2 min of CPU with other runs sharing the machine, 16:51 UTC), so a run costs about
8.5 min of CPU against the plan's 5 min. The cost is device evaluation: in a 120 ns cut of `crit_path`
at tt, 107 of 115 s went to loading the matrix (about 1,800 PSP instances, 14 ms an iteration).

Three attempts at the cost are recorded. The first, KLU with `reltol=1e-3` and a longer `tstep`, took
the access bench from 6 min 18 s to 28 s (section 5). The second tried step caps, `trtol` and `reltol`
on `crit_path`: no setting that kept the runs correct saved more than about 20 %. The third split the
long benches into decks run side by side and read each `crit_path` word once, which cut a whole
sign-off run from 51 to 56 min (the first cut) to 43 to 47 min. What is left follows from the locked
counts: 15 `crit_path` runs (five corners and 10 seeds) at about 8.5 CPU-min make about 128 CPU-min,
and the four `full_array` decks of about 3,000 PSP instances (`sram256` and the eight output
registers) took 136 min of process time in run E, so the two alone need about 260 CPU-min, over the
240 of the 30 minute aim on 8 cores, before any other bench. Both budgets stay open in `signoff/pending`.

Run K, the `.ci/run` on a clean clone of a91ebcc started 2026-12-25 09:34 UTC, is the first with the
drawn cell and array and with the cuts of the plan's stage 2: the functional decks load Q with the
register's D capacitance (1.55 fF, typical Liberty) in place of a clocked-off register, a bench starts
one ngspice at a time (signoff gives it one core, so no more ngspice processes run than cores), the MPSA
fault runs once, in `signoff/slice.toml`, and `wake` takes its 50 ps step only on a retry. The CI log
prints each step's time; the table gives them.

| step | wall time | CPU time |
|---|---|---|
| make test, layout, loads-fresh, seq-netlist | 1.8 min | 1.8 min |
| make model-parameters (model_check at five corners) | 1.7 min | 8.3 min |
| signoff run, array.toml, bitcell.toml and slice.toml | 0.9 min | 3.9 min |
| signoff run sram.toml | 55.2 min | 253.8 min |
| the whole `.ci/run` | 62.7 min | 268 min |

Of `sram.toml`'s CPU, from the stamps of each run's files (one core a run): `crit_path` 141 min over
15 runs (9.4 min a run on the loaded machine; 8.2 min alone at tt, 08:54 UTC), `full_array` 52 min,
`wake` 15, `sa_offset` 11, `access` 10, `model_check` 7, `power` 5 and the rest under 4. The whole run
fell from 306 to 268 CPU-min although the drawn cell, the array and the margins came in, but it is still
over the 240 of the plan, and about 134 min on 2 cores, over CI's 120. The wall time rose from 44 to 63
min: `full_array`'s four decks now run one after another and end last, alone on the machine for its
last 20 minutes. Loading Q with a capacitance in place of the register saved nothing that a run shows.

Run L, the `.ci/run` on a clean clone of 1a1a3c1 started 2026-12-25 19:15 UTC, is the first with the
slice at pitch and the core; it exited 0 in 57.2 min of wall time. The table gives its steps from the
CI log.

| step | wall time | CPU time |
|---|---|---|
| make test, layout, loads-fresh, seq-netlist | 1.4 min | 1.4 min |
| make model-parameters (model_check at five corners) | 1.4 min | 6.4 min |
| signoff run, array.toml, bitcell.toml, core.toml and slice.toml | 2.0 min | 8.6 min |
| signoff run sram.toml | 52.4 min | 223.2 min |
| the whole `.ci/run` | 57.2 min | 239.6 min |

The whole run meets the plan's 240 CPU-min with 0.4 CPU-min to spare, and would take about 120 min on
2 cores, at CI's limit; the review's own clean-clone run of the previous main took 225.6 CPU-min and run
K 268 on a busier machine. This stage added the core's sign-off (2.9 CPU-min), `array_caps` (array.toml,
bitcell.toml and slice.toml took 5.7 CPU-min against run K's 3.9), `access_cap_wcs` (two access runs)
and the offset without mismatch at five corners. `crit_path` took 7.3 to 10.1 min a run, 7.9 min
on average, one core a run, from the stamps of each run's files.


Run M, the `.ci/run` on a clean clone of 7ff36de started 2026-12-25 20:19 UTC, after three mends that
leave every deck, netlist and GDS unchanged (one helper for a command bench's deck, one formatter in
`tools/gen_array.py`, one gate-via function in `layout/sense_slice.py`), exited 0 in 56.0 min of wall
time and 236.2 CPU-min, with the same verdicts as run L; the datasheet keeps run L's figures.
