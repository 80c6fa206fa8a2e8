# Review table

The project's own record of the design review of the plan ("Design review of the plan of record",
findings R1 to R9) and of a second review of the plan (cases S1 to S5): each finding, the test or run that
shows it fixed, and its state. "Schematic" means the figure comes from the transistor netlists before any
layout. Run A is `signoff run signoff/sram.toml` of 2026-12-24 (06:10 UTC); run C is the three
`crit_path` decks that stopped in run A with "Timestep too small", run again by ngspice alone with the
100 ps largest step; both drove the benches' CLK through `sg13g2_buf_4`. Run D is the `signoff run`
inside `.ci/run` on a clean clone of 2026-12-24 (09:48 UTC), with CLK through `sg13g2_buf_2`; the
README's table holds its figures.

| id | finding | test or run that shows it fixed | state |
|---|---|---|---|
| R1 | Input latches reopen while the word line is on | Edge-triggered input flops (`cells/inflop.sp`), inputs launched 150 ps after CLK rise by every bench (`tools/sramlib/schedule.py`); `full_array` (A0 and D toggle every cycle, words read twice) at tt and `crit_path` (D toggles every cycle) at five corners and 10 seeds report `bit_errors` | fixed on the schematic: 0 bit errors in `full_array` at tt and in `crit_path` at five corners and in every seed that ran through (runs A, C and D; in run D ngspice stopped in seed 3, see `signoff/pending`) |
| R2 | Data lines never precharged | Data-line precharge and equalise on PRED_N in `cells/sense_slice.sp`; `access` reads a 1 and a 0 from the farthest cell right after a write of opposite data in its slice and right after A0 toggles; `bl_split_mv` is signed by the expected data | fixed on the schematic: `bl_split_mv` at least 591 mV (sf_cold) with the expected sign, 0 read errors in `access` at five corners (run A) |
| R3 | The MPSA cannot both split early and forget | `cells/mpsa.sp`: transfer PMOS gated by SAE, equaliser on the internal nodes, outputs tied on PRED_N; own rows `mpsa_early_split` (SO-SOB just before SAE, signed) and `mpsa_early_split_ratio` (over DL-DLB, at least 0.5) on `access` at every corner; planted fault `mpsa_transfer_on_pred` must fail `mpsa_early_split` | fixed on the schematic: SO-SOB just before SAE at least 243 mV, at least 0.56 of DL-DLB, at five corners; the fault drives it to -39.7 mV and is caught (run A) |
| R4 | Word line on for the whole high phase | Self-timed word-line end in `cells/control.sp` (WLEN and SEL fall about 0.26 ns after SAE at tt); `power` prints `clamp_share_pct` and `t_wl_ns`; `crit_path` and `full_array` read every word twice | fixed on the schematic: word line on 0.88 ns a read, clamps' share 25.5% of read power at tt; words read twice with 0 errors (run A) |
| R5 | CI time not worked out from run cost | Each bench's run time at tt recorded in `docs/design-notes.md` (Run time of each bench at tt), from `signoff run` of 2026-12-24; `full_array` split over four decks run side by side (`tools/full_array.py`). The whole run took 54 min: `full_array`, `crit_path`, `access`, `wake` and `power` are over the plan's per-run budgets, `crit_path` about four times over since all eight slices are real (S5) | open: CI takes longer than the 30 min aim |
| R6 | Header leaks; power-down bench reads before it settles | `cells/header.sp` sized by its off current at ff_hot (L = 0.20 um); `pd_current` starts from the settled operating point, runs with CLK running and prints `i_pd_ua`, `vddp_v`, `vddp_drift_mv` and `i_start_ua` (the operating point, the cross-check) | fixed on the schematic: 1.227 uA at ff_hot with VDDP at 33 mV and no drift over the window (run A) |
| R7 | Always-on clocked current in power-down unbudgeted | `pd_current` runs with CLK toggling at 100 MHz; the sequencer is not built, so its share is not in the figure (see S2) | open: waits for the sequencer |
| R8 | Wake-up: a word-line pulse over retained data, and a cycle lost | Clock gate on VDD (`cells/clkgate.sp`), word-line clamps on WLOFF; `wake` starts from the settled power-down state, presents a write of inverted data to a retained word while asleep, releases PD just after an edge, and reads back every retained word of the critical row and column; prints `t_wake_ns`, `wake_errors`, `vdd_min_v` | fixed on the schematic: 11.2 to 13.0 ns over five corners, 0 retained-bit errors, lowest VDD at the pin 1.069 V at ss_hot (run A) |
| R9 | The macro's timing rules are checked nowhere | Clock-to-Q, setup and hold of the input flop measured against the framer's 150 ps launch (`benches/blocks/flop_own.sp`); the model and the sequencer are not built | open: waits for the model and the sequencer |
| S1 | A framer that waits for READY gets its first data at about 24 ns | The access rule is now part of the interface (README, Interface): an access is taken at any CLK rise with READY high, and the framer presents CE and the address as SLEEP falls and holds them until taken. `wake` follows it: the first read is presented from the release and taken at the next edge. `seq_bench` must follow it when the sequencer is built | fixed in the benches; the sequencer part waits (pending `sequencer`) |
| S2 | `pd_current` leaves out the sequencer | The sequencer is not built; the rule (its routed netlist, as transistors with wire loads, on the measured VDD in its sleep state with CLK running) is in the pending entry `sequencer` | open: waits for the sequencer |
| S3 | The MPSA outputs cannot split before SAE | As R3: the transfer devices are gated by SAE, not PRED_N; the own rows on `access` check the signed SO-SOB split just before SAE | fixed on the schematic (as R3, run A) |
| S4 | Sleep entry cannot see accesses, so a write can be lost | The rule is in the pending entry `sequencer`: pwr_seq takes CE; WLOFF rises at a CLK fall only when SLEEP=1 and CE=0, and READY falls together with WLOFF. The benches enter power-down only after an idle edge | open: waits for the sequencer |
| S5 | `sram_crit` reaches only 17 of 31 cells; repeat reads pass the count | `sram_crit` has all eight real slices and output paths; `bits_read` counts each cell once a pattern however often it is read (`tools/sramlib/measure.py`, tested in `tests/test_measure.py`) | fixed: 62 distinct bits at every corner and in every seed that ran through, each cell once a pattern (runs A, C and D) |
