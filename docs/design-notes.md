# Design notes: failures met, their causes and fixes

Each entry is a design failure met while building the macro, with its cause and fix. Figures are from
schematic runs (`signoff sim`), with the bench and corner named.

## Bit cell and array
- **A bench ran over 12 minutes at ss_cold (`decoder_delay`).** Cause: the 256 cells had no initial
  state, so the operating point left them metastable (about 100 uA from VDD at the start) and they
  resolved very slowly at cold. Fix: every bench that holds the array sets each cell's storage nodes with
  `.ic` (a checkerboard or the bench's pattern); the run then takes about 35 s a corner.
- **A write time read 1.14 ns (`bitcell_write`).** Cause: with `uic` a buffer's internal node started at
  0 V, so the word line glitched at t = 0 and the measure triggered on it. Fix: initial conditions go
  through the operating point (no `uic`), and the measure starts after the set-up.
- **Longer cell devices leaked more, not less, at ff_hot** (3.1 nA a cell at L = 0.13 um, 5.1 nA at
  0.18 um, 9.2 nA at 0.26 um, operating point). The cell stays at minimum length.

## Control and clocking
- **Hold race at ss_cold (`ctrl_timing`).** The clock gate (187 ps in a first cut) took longer than the
  framer's 150 ps launch plus its input buffer, so WE and A0 reached the flops 41 ps before CLKP and the
  gated delay T1 was only 1.10 x the flop's clock-to-Q. Fix: a wider clock gate (90 ps tt, 144 ps
  ss_cold) and a delay on D inside the input flop; T1 is now at least 1.68 x clock-to-Q at every corner.
- **A gate's input shorted to its output.** SPICE ignores case, so a NAND's output `wdn` was the net of its
  input `WDN`; WDEN rose only after WLEN fell. Fix: distinct names.
- **First control far too slow** (T1 0.68 ns, SAE 1.84 ns at tt). Cause: minimum inverters driving about
  15 fF at the chain taps. Fix: tapered drivers on T1, SAE and the read-end tap, and stage counts set from
  measured per-stage delays.
- **Slow Q fall (0.37 ns at tt, `out_latch`).** QIB rose only through the weak keeper. Fix: clocked PMOS
  pull-up stacks in the SR latch and a wider NMOS in the isolation NOR (0.21 ns).

## Simulation cost
- **The access bench took 6 min 18 s for 150 ns at tt** (sram_crit, about 1,700 devices, `method=gear
  reltol=1e-4`, tstep 50 ps). A 40 ns cut of the same deck took about 96 s as it was, 64 s with
  reltol=1e-3, 38 s with reltol=1e-3 and KLU, and 28 s with a 200 ps tstep as well. The configuration now
  uses `method=gear reltol=1e-3 klu`, with tstep 100 ps in the timed benches and 200 ps in the long
  functional ones.
- **`crit_path` aborted under mismatch** ("Timestep too small" at 361 ns, in the bench's CLK buffer, seeds 4
  and 7 at tt, `method=gear reltol=1e-3 klu`). `rshunt=1e12` did not help; reltol=1e-4 passed but at about
  2.2 s of CPU a simulated ns, twice the cost. Cause: the bench's supply resistor was the kit's `rsil`
  device, whose model warned of current and voltage limits at the supply's current peaks. Fix: the
  bench supply resistor of every macro bench is the kit's plain `Rparasitic` (3 ohm); the seed-4 deck cut
  at 370 ns then ran through in 6 min 25 s (the `rsil` deck aborted at 7 min 3 s).
- **`crit_path` still aborted with the plain supply resistor** ("Timestep too small", always at the
  internal node of the bench's CLK buffer, the kit's `sg13g2_buf_4`): at sf_cold (57 ns), ss_cold (272 ns)
  and seed 2 at tt (321 ns) in `signoff run` of 2026-12-24 06:10; the other 12 runs gave 0 errors and 62
  bits. None of these times is a CLK edge: the buffer's input node sits at a rail with the driving device
  at zero drain-source voltage. Re-running the generated sf_cold deck cut at 60 ns (ngspice alone, one
  thread): without KLU, with `abstol=1e-10` or with `maxord=3` it stopped at the same time; `method=trap`
  passed there but stopped at 197 ns, and at 48 ns at ss_cold; reltol=1e-4 passed at about 1.5x the
  cost. A largest step of 100 ps (`tran 500p 1050n 0 100p`, the deck's steps had been up to 500 ps)
  passed at the same cost as before and ran all three failing decks through: 0 errors, 62 bits each, in
  20 to 22 minutes with seven runs side by side. `crit_path` now limits its step to 100 ps.
- **The 100 ps step only moved the stop.** In the `signoff run` inside `.ci/run` of 2026-12-24 (07:41 UTC)
  the three decks above passed, but seed 7 at tt stopped at 821 ns, again at the CLK buffer's internal
  node. A probe of the sf_cold deck with 20 fF of wire on CLK showed it stopping at 2.14 ns, before the
  first CLK edge: the buffer's internal node sat 30 nV from VDD, nothing moved, and Newton's iterations
  did not converge there at any step. The outcome changed with the stop time of the run, the step and the
  tolerances (reltol=1e-4, vntol=1e-5 or trtol=20 each passed one cut, abstol=1e-10 did not), so no option
  was taken as a fix. The other 17 inputs, each through the kit's `sg13g2_buf_2`, never stopped in 45
  runs; `sg13g2_buf_4` differs in its input stage (a two-finger PMOS). Fix: CLK is driven by
  `sg13g2_buf_2` like the other inputs. The generated decks of sf_cold, ss_cold, seeds 2, 4 and 7 at tt,
  ff_hot and ss_hot, re-run with that buffer by ngspice alone (eight runs side by side, 17 to 21 minutes each), all ran
  through with 0 errors and 62 bits.
- **The CLK buffer's stop is not explained.** In `.ci/run` of 2026-12-24 (09:15 UTC), with CLK through
  `sg13g2_buf_2`, seed 3 at tt stopped at 371 ns at that buffer's internal node (the five corners and
  seeds 1 and 2 ran through with 0 errors, 62 bits; that run was stopped there to start the next). So the
  stop follows the CLK buffer, whichever cell it is, and not its size. The row `checkerboard_mismatch`
  stands in `signoff/pending` until the cause is found.
- **The same stop hit the planted fault's run.** In `.ci/run` of 2026-12-24 (09:48 UTC, run D), seed 3
  stopped again at 371 ns (the stop repeats exactly run to run), and the access run of the fault
  `mpsa_transfer_on_pred` stopped at tt at 91 ns at the CLK buffer's internal node, so the fault was not
  shown caught; it is listed in `signoff/pending`. Every other run of run D ran through.

## Run time of each bench at tt
Wall time of each bench's run inside `signoff run signoff/sram.toml` of 2026-12-24 (06:10 UTC, 8 cores,
one thread an ngspice run), from the start and end stamps of its run folder. The runs shared the cores:
during the first 28 minutes eleven ngspice processes ran (seven `crit_path` runs and the four decks of
`full_array`), so these times are longer than a run alone. The plan's budget is in the last column.

| bench | what runs | time at tt | plan budget | state |
|---|---|---|---|---|
| full_array | four decks of 8 words side by side (sram256, 570 ns each) | 23.6 min | 12 min | over |
| crit_path | sram_crit with all eight slices, 1050 ns (step 500 ps in that run) | 26.4 min (20 to 28 min a run over 13 runs) | 5 min a run | over |
| access | sram_crit, 150 ns, step 100 ps | 3.0 min | 1 min | over |
| wake | sram_crit from a collapsed VDDP | 3.7 min | 1 min | over |
| sa_offset | sense_slice alone, a sample | 16 to 25 s a sample (40 samples) | 20 s | about at budget |
| pd_current | sram256 asleep, CLK running (ff_hot, its only corner) | 1.9 min | 3 min | within |
| power | sram256, a read every cycle, 170 ns | 5.6 min | 3 min | over |

The whole `signoff run` took 54 min (real), 395 min of CPU, against the 30 min aim. The budget of
`crit_path` (5 min a run) was set for a critical path with one real slice; with all eight slices and
output paths real (second review, case 5) it costs about four times that, and it is 15 of the 40-odd runs.
Cutting it needs a shorter schedule or a cheaper sram_crit; neither is done yet.
The `signoff run` inside `.ci/run` of 2026-12-24 (09:48 UTC, CLK through `sg13g2_buf_2`, crit_path with a
100 ps largest step) took 51 min (real) and 382 min of CPU; its crit_path runs that ran through took 20 to 24 min each.
