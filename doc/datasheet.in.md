# sram256: 256-bit SRAM macro with power-down retention, IHP SG13G2

## 1. Description
sram256 is a synchronous single-port SRAM of 32 words of 8 bits on the sg13_lv devices of IHP SG13G2,
for the lookup and descriptor tables of an optical-link framer. It runs at 100 MHz from a single supply
of 1.08 to 1.32 V over -40 to 105 C. Its 16 x 16 array of 6T cells is read through a 2:1 column select
and a multi-point sense amplifier (MPSA) in each of its eight bit slices: the sources of the MPSA's
cross-coupled PMOS pair sit on the selected data lines, so its outputs split before sense enable.

Between bursts the macro removes its periphery rail VDDP through a PMOS header, keeps its data in the
array on VDD, and wakes within a clock cycle and an access. The power-down sequencer `pwr_seq`, a
block of 17 kit standard cells on VDD, turns the framer's SLEEP request into the macro's PD and WLOFF
and gives READY.

All figures in this datasheet come from {{run}}, unless a figure names another run. In those runs the
bit cell and the sense slice are their netlists extracted from their layouts (capacitance only), the
cells that the critical-path netlist lumps carry the drawn cell's extracted line loads, the sequencer is
its routed netlist with extracted wire loads, and every other block is its transistor schematic with
junction areas and estimated wire loads. The model figures of section 8 come from the timed model fed by
block runs at the same corner.

The drawn core is the bit cell, 2.84 x 2.20 um (6.25 um2 between its mirror lines) under the kit's
ordinary logic rules, with its substrate and n-well ties on its corners and Metal2 shields between
neighbouring columns, both on VSS; the 16 x 16 array of it by abutment, {{extreme array_area max .1f}} um2; the
sense slice, two cells wide (5.68 x 28.58 um between its edges), with its bit lines entering on the
array's tracks; and the core, the array over its eight slices by abutment, {{extreme core_area max .1f}} um2
with the shapes that reach past its edges (45.44 x 63.78 um between them).

## 2. Pins
The macro's pins are these, in the order of its SPICE subcircuit `sram256`.

| pin | direction | function |
|---|---|---|
| CLK | input | clock, 100 MHz, 50 % duty; keeps running in power-down |
| CE | input | access enable, taken at CLK rise |
| WE | input | 1 write, 0 read, taken at CLK rise |
| A4..A0 | input | word address, taken at CLK rise; A4..A1 select the row, A0 the column of each pair |
| D7..D0 | input | write data, taken at CLK rise |
| PD | input | 1 removes the periphery rail VDDP; from the sequencer |
| WLOFF | input | 1 clamps the word lines to VSS and holds the periphery's clock low; from the sequencer |
| Q7..Q0 | output | read data, valid an access time after CLK rise and held until the next read; 0 in power-down |
| VDD | supply | the only supply: array, header, clamps, clock gate, isolation and the sequencer |
| VSS | ground | never gated |

The sequencer `pwr_seq` has these pins.

| pin | direction | function |
|---|---|---|
| CLK | input | the framer's clock; it drives one OR2 input of the sequencer and nothing else |
| RST_N | input | asynchronous reset, low active; sets PD=1, WLOFF=1, READY=0 |
| SLEEP | input | 1 asks for power-down; launched by the framer just after a CLK rise |
| CE | input | the macro's CE; power-down is entered only in a cycle with CE=0 |
| PD, WLOFF | output | to the macro's pins of the same names |
| READY | output | 1 when the macro takes accesses |

## 3. Operation

### 3.1 Read and write
The macro takes CE, WE, A and D at each CLK rise in edge-triggered flops. CE=1 with WE=0 is a read,
CE=1 with WE=1 a write, and CE=0 does nothing. While CLK is low the bit lines, the data lines and the
MPSA's outputs are precharged. After a CLK rise the control chain releases the precharge of the
selected column, raises the word line and, in a read, raises sense enable SAE a fixed delay later; the
strobe SAS then sets the output latch, and Q follows through the isolation gate. The word line of a read
ends a fixed delay after SAE, and that of a write is self-timed for the weakest write. Q holds its value
until the next read.

### 3.2 Power-down and wake-up
With SLEEP high in a cycle with CE=0, the sequencer raises WLOFF at the next CLK fall and drops READY
with it; PD rises at the following CLK fall and the sequencer then holds its own clock high, so that
nothing but one OR2 input switches on CLK while the macro sleeps. The array keeps its data on VDD, the
word lines are clamped, and Q is 0.

When SLEEP falls, just after a CLK rise k, PD falls at once and the header restores VDDP. WLOFF falls and
READY rises at the next CLK fall. The framer presents its first access from SLEEP's fall and holds it;
the macro takes it at CLK rise k+1. A reset (RST_N low) puts the sequencer in power-down at once.

### 3.3 Timing diagram
The diagram shows a release from power-down and the first read after it.

```
            k                   k+1                 k+2
CLK    _____/''''''''''\________/''''''''''\________/''''''''
SLEEP  ''''''\____________________________________________________
PD     ''''''''\__________________________________________________     falls with SLEEP
VDDP   ________/''''''''''''''''''''''''''''''''''''''''''''''''''     restored through the header
WLOFF  '''''''''''''''''''''''\___________________________________     next CLK fall
READY  _______________________/'''''''''''''''''''''''''''''''''''
CE, A  ======X first read, held =====X next ================
Q      0 0 0 X X X X X X X X X X X X X X X X X X X X===valid=======   t_access after k+1
```

## 4. Timing rules
The framer keeps these rules; the timed model marks Q unknown when one is broken (section 8). Access and
wake are rows of the specification, in section 5. Setup and hold are those of the input flops behind the
clock gate, at the macro's pins, from the model check's block runs at each corner; the rail's recovery
and READY's lead come from the wake bench, through the routed sequencer. The sequencer's input windows
are those its timing is closed for in its flow, the time from PD's fall to WLOFF's fall comes from its
reset bench, and the clock's limits are those the timed model holds the framer to.

| rule | tt | ss_hot | ss_cold | ff_hot | sf_cold |
|---|---|---|---|---|---|
| setup of CE, WE, A, D before CLK rise, ns | {{fig model_check.setup_ns tt .3f}} | {{fig model_check.setup_ns ss_hot .3f}} | {{fig model_check.setup_ns ss_cold .3f}} | {{fig model_check.setup_ns ff_hot .3f}} | {{fig model_check.setup_ns sf_cold .3f}} |
| hold of CE, WE, A, D after CLK rise, ns | {{fig model_check.hold_ns tt .3f}} | {{fig model_check.hold_ns ss_hot .3f}} | {{fig model_check.hold_ns ss_cold .3f}} | {{fig model_check.hold_ns ff_hot .3f}} | {{fig model_check.hold_ns sf_cold .3f}} |
| VDDP at 95 % after the release, ns | {{fig wake.vddp_95_ns tt .2f}} | {{fig wake.vddp_95_ns ss_hot .2f}} | {{fig wake.vddp_95_ns ss_cold .2f}} | {{fig wake.vddp_95_ns ff_hot .2f}} | {{fig wake.vddp_95_ns sf_cold .2f}} |
| READY high before the first read's CLK rise, ns | {{fig wake.ready_lead_ns tt .2f}} | {{fig wake.ready_lead_ns ss_hot .2f}} | {{fig wake.ready_lead_ns ss_cold .2f}} | {{fig wake.ready_lead_ns ff_hot .2f}} | {{fig wake.ready_lead_ns sf_cold .2f}} |
| CE and SLEEP at the sequencer, settled after CLK rise, at most, ns | 0.5 at every corner | | | | |
| RST_N released after CLK rise, ns | 0.1 to 0.5 at every corner | | | | |
| PD's fall to WLOFF's fall, least over every release and wake of the reset bench, ps | {{row seq_reset_recovery tt .0f}} (logic) | | | | |
| CLK period, at least, ns | 10 at every corner | | | | |
| CLK high, and CLK low, each at least, ns | 4.5 at every corner | | | | |

The rules themselves are these.
- CE, WE, A and D are launched by the framer's flops on CLK rise, at least the hold time after it, and
  settle the setup time before the next rise. The benches launch them 0.15 ns after CLK rise.
- An access is taken only at a CLK rise with READY high.
- WLOFF changes only while CLK is low, PD rises only with WLOFF high, and WLOFF falls only once VDDP has
  recovered; the sequencer keeps all three.
- SLEEP is launched just after a CLK rise. Power-down entry waits for a cycle with CE=0.
- The sequencer takes CE and SLEEP at the CLK fall, so both come from framer flops launched on CLK rise
  and are settled within the window of the table, well before the fall. A CE that settles after the
  fall is lost: with SLEEP high the sequencer has taken CE low and raised WLOFF, and the access at the
  next rise is refused, which the timed model flags, losing the word of a write.
- CLK runs at 100 MHz, and its period and its high and low times are at least those of the table. The
  control chain runs an access while CLK is high, to its strobe and the self-timed end of the word line
  (the read is latched about 3 ns after the rise at the slow corners), and precharges the bit lines and
  data lines while CLK is low. An access in a cycle that breaks one of these is lost: the model marks Q
  unknown after a read, and the word unknown after a write.
- Q is not valid from PD's fall until an access time after the first read: the output latch comes up
  with its rail, and Q may pulse high (to about 0.67 V for about 1.5 ns at ss_hot) after the release.
  Every such move ends at least {{extreme wake_q_quiet min .2f}} ns before READY rises (row wake_q_quiet).
- RST_N is asserted while CLK is low, or in power-down. Asserted while CLK is high in an access, it
  raises WLOFF at once and cuts that access short.
- RST_N is released by a framer flop just after a CLK rise, within the window of the table, for which
  the recovery and removal of the sequencer's flops are timed. A release with SLEEP low acts as a wake:
  PD stays high to the first CLK edge after the release and falls there, and WLOFF falls and READY rises
  at the CLK fall after that edge, so that VDDP has recovered first; after a release just after a rise,
  PD falls at the next CLK fall and WLOFF a period later. A release with SLEEP high leaves the macro in
  power-down. Released at another time, the sequencer still drops WLOFF only once VDDP has recovered
  (its reset bench releases at every phase of CLK), but its flops are then outside their timed window.
  While RST_N is low the sequencer's clock runs.

## 5. Characteristics
Every row of the specification is listed with its figure at each corner it is judged at. The corners
are tt (1.20 V, 27 C), ss_hot (1.08 V, 105 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 105 C) and
sf_cold (1.08 V, -40 C), with the kit's worst-case passives at the slow and skewed corners and its
best-case passives at the fast one.

| row | limit | tt | ss_hot | ss_cold | ff_hot | sf_cold |
|---|---|---|---|---|---|---|
| full_array_errors, whole array, bits | 0 | {{row full_array_errors tt .0f}} | | | | |
| full_array_bits, bits read | at least 512 | {{row full_array_bits tt .0f}} | | | | |
| checkerboard_errors, critical row and column, bits | 0 | {{row checkerboard_errors tt .0f}} | {{row checkerboard_errors ss_hot .0f}} | {{row checkerboard_errors ss_cold .0f}} | {{row checkerboard_errors ff_hot .0f}} | {{row checkerboard_errors sf_cold .0f}} |
| checkerboard_bits, bits read | at least 62 | {{row checkerboard_bits tt .0f}} | {{row checkerboard_bits ss_hot .0f}} | {{row checkerboard_bits ss_cold .0f}} | {{row checkerboard_bits ff_hot .0f}} | {{row checkerboard_bits sf_cold .0f}} |
| checkerboard_mismatch, worst of 10 seeds, bits | 0 | {{largest checkerboard_mismatch tt .0f}} | | | | |
| access, ns | at most 4.0 | {{row access tt .3f}} | {{row access ss_hot .3f}} | {{row access ss_cold .3f}} | {{row access ff_hot .3f}} | {{row access sf_cold .3f}} |
| access_typical (stretch), ns | at most 2.5 | {{row access_typical tt .3f}} | | | | |
| bl_split at SAE, signed, mV | at least 72 | {{row bl_split tt .1f}} | {{row bl_split ss_hot .1f}} | {{row bl_split ss_cold .1f}} | {{row bl_split ff_hot .1f}} | {{row bl_split sf_cold .1f}} |
| sa_offset, sigma of 40 seeds, mV | at most 12 | {{row sa_offset tt .2f}} | | | | |
| wake, ns | at most 20 | {{row wake tt .2f}} | {{row wake ss_hot .2f}} | {{row wake ss_cold .2f}} | {{row wake ff_hot .2f}} | {{row wake sf_cold .2f}} |
| wake_fast (stretch), ns | at most 5 | {{row wake_fast tt .2f}} | {{row wake_fast ss_hot .2f}} | {{row wake_fast ss_cold .2f}} | {{row wake_fast ff_hot .2f}} | {{row wake_fast sf_cold .2f}} |
| pd_current, whole macro and sequencer, uA | at most 2 | | | | {{row pd_current ff_hot .3f}} | |
| read_power, a read every cycle, mW | at most 0.5 | {{row read_power tt .3f}} | | | | |
| model_access, model against transistors, % | at most 10 | {{row model_access tt .2f}} | {{row model_access ss_hot .2f}} | {{row model_access ss_cold .2f}} | {{row model_access ff_hot .2f}} | {{row model_access sf_cold .2f}} |
| seq_bench, failed checks | 0 | {{row seq_bench tt .0f}} | | | | |
| seq_reset, unknown outputs | 0 | {{row seq_reset tt .0f}} | | | | |
| seq_route, routing violations | 0 | {{row seq_route tt .0f}} | | | | |
| seq_setup_slow, ns | at least 0 | {{row seq_setup_slow tt .3f}} | | | | |
| seq_hold_slow, ns | at least 0 | {{row seq_hold_slow tt .3f}} | | | | |
| seq_setup_fast, ns | at least 0 | {{row seq_setup_fast tt .3f}} | | | | |
| seq_hold_fast, ns | at least 0 | {{row seq_hold_fast tt .3f}} | | | | |

The sequencer's slacks come from OpenSTA on its routed database with its extracted parasitics, at the
kit's slow and fast Liberty corners with a 5 % derate; its rows take no analog corner. The project's own
rows, which guard the sense amplifier's technique, the held bit lines, the model and the offset search,
read as follows; the two known-answer decks run the offset search on the extracted slice without
mismatch.

| row | limit | tt | ss_hot | ss_cold | ff_hot | sf_cold |
|---|---|---|---|---|---|---|
| mpsa_early_split, SO-SOB just before SAE, mV | at least 36 | {{row mpsa_early_split tt .1f}} | {{row mpsa_early_split ss_hot .1f}} | {{row mpsa_early_split ss_cold .1f}} | {{row mpsa_early_split ff_hot .1f}} | {{row mpsa_early_split sf_cold .1f}} |
| mpsa_early_split_ratio, SO split over DL split | at least 0.5 | {{row mpsa_early_split_ratio tt .3f}} | {{row mpsa_early_split_ratio ss_hot .3f}} | {{row mpsa_early_split_ratio ss_cold .3f}} | {{row mpsa_early_split_ratio ff_hot .3f}} | {{row mpsa_early_split_ratio sf_cold .3f}} |
| bl_held_min, held bit lines in a read, % of VDD | at least 60 | {{row bl_held_min tt .1f}} | {{row bl_held_min ss_hot .1f}} | {{row bl_held_min ss_cold .1f}} | {{row bl_held_min ff_hot .1f}} | {{row bl_held_min sf_cold .1f}} |
| wake_retained_errors, bits | 0 | {{row wake_retained_errors tt .0f}} | {{row wake_retained_errors ss_hot .0f}} | {{row wake_retained_errors ss_cold .0f}} | {{row wake_retained_errors ff_hot .0f}} | {{row wake_retained_errors sf_cold .0f}} |
| model_split, the model's split at SAE, mV | at least 72 | {{row model_split tt .1f}} | {{row model_split ss_hot .1f}} | {{row model_split ss_cold .1f}} | {{row model_split ff_hot .1f}} | {{row model_split sf_cold .1f}} |
| model_rail_recovery, ns | at most 4.85 | {{row model_rail_recovery tt .2f}} | {{row model_rail_recovery ss_hot .2f}} | {{row model_rail_recovery ss_cold .2f}} | {{row model_rail_recovery ff_hot .2f}} | {{row model_rail_recovery sf_cold .2f}} |
| seq_sleep_current, sequencer asleep, CLK running, uA | at most 0.3 | | | | {{row seq_sleep_current ff_hot .4f}} | |
| sa_offset_kat_pos, search with a +20 mV input offset, mV | 18.5 to 21.5 | {{row sa_offset_kat_pos tt .2f}} | | | | |
| sa_offset_kat_neg, search with a -20 mV input offset, mV | -21.5 to -18.5 | {{row sa_offset_kat_neg tt .2f}} | | | | |
| slice_so_over_dl, drawn slice alone | at least 0.5 | {{row slice_so_over_dl tt .3f}} | {{row slice_so_over_dl ss_hot .3f}} | {{row slice_so_over_dl ss_cold .3f}} | {{row slice_so_over_dl ff_hot .3f}} | {{row slice_so_over_dl sf_cold .3f}} |
| access_budget, the plan's stage-2 budget for access, ns | at most 3.3 | {{row access_budget tt .3f}} | {{row access_budget ss_hot .3f}} | {{row access_budget ss_cold .3f}} | {{row access_budget ff_hot .3f}} | {{row access_budget sf_cold .3f}} |
| model_split_cut, the model's split against the cut's, % | at most 10 | {{row model_split_cut tt .2f}} | {{row model_split_cut ss_hot .2f}} | {{row model_split_cut ss_cold .2f}} | {{row model_split_cut ff_hot .2f}} | {{row model_split_cut sf_cold .2f}} |
| seq_reset_recovery, least PD fall to WLOFF fall after a reset release, RTL, ps | at least 4850 | {{row seq_reset_recovery tt .0f}} | | | | |
| seq_routed_recovery, the same on the routed netlist, ps | at least 4850 | {{row seq_routed_recovery tt .0f}} | | | | |
| wake_inrush_peak, supply current from the release to the first access edge, mA | at most 15 | {{row wake_inrush_peak tt .2f}} | {{row wake_inrush_peak ss_hot .2f}} | {{row wake_inrush_peak ss_cold .2f}} | {{row wake_inrush_peak ff_hot .2f}} | {{row wake_inrush_peak sf_cold .2f}} |
| wake_inrush_slope, steepest rise of that current over 50 ps, mA/ns | at most 100 | {{row wake_inrush_slope tt .1f}} | {{row wake_inrush_slope ss_hot .1f}} | {{row wake_inrush_slope ss_cold .1f}} | {{row wake_inrush_slope ff_hot .1f}} | {{row wake_inrush_slope sf_cold .1f}} |
| wake_vdd_min, lowest VDD at the pin after the release, % of the supply | at least 95 | {{row wake_vdd_min tt .2f}} | {{row wake_vdd_min ss_hot .2f}} | {{row wake_vdd_min ss_cold .2f}} | {{row wake_vdd_min ff_hot .2f}} | {{row wake_vdd_min sf_cold .2f}} |
| pd_settled, VDDP's drift over the power-down window's last tenth, mV | at most 0.5 | | | | {{row pd_settled ff_hot .2g}} | |
| clamp_energy, the half-selected columns' clamps, pJ a read | at most 0.6 | {{row clamp_energy tt .3f}} | | | | |
| sa_offset_nominal, offset without mismatch, mV | -2 to 2 | {{row sa_offset_nominal tt .2f}} | {{row sa_offset_nominal ss_hot .2f}} | {{row sa_offset_nominal ss_cold .2f}} | {{row sa_offset_nominal ff_hot .2f}} | {{row sa_offset_nominal sf_cold .2f}} |
| sa_offset_budget, sigma of 40 seeds against the plan's budget, mV | at most 8 | {{row sa_offset_budget tt .2f}} | | | | |
| access_cap_wcs, access with extracted capacitors scaled by 1.1, ns | at most 4.0 | | {{row access_cap_wcs ss_hot .3f}} | {{row access_cap_wcs ss_cold .3f}} | | |
| wake_q_quiet, Q's last crossing of half the supply before READY, ns | at least 1 | {{row wake_q_quiet tt .2f}} | {{row wake_q_quiet ss_hot .2f}} | {{row wake_q_quiet ss_cold .2f}} | {{row wake_q_quiet ff_hot .2f}} | {{row wake_q_quiet sf_cold .2f}} |

The in-rush rows hold the header's turn-on: 15 mA through the bench's 3-ohm supply path is 45 mV, under
5 % of 1.08 V, and 100 mA/ns across 1 nH of package and grid is 0.1 V of bounce. The clamp row holds the
plan's budget line for the clamps of the eight half-selected columns, 8 x I_cell x t_WL x VDD.
Sign-off's extraction writes plain capacitors, which no cap corner scales; access_cap_wcs reruns the
access bench with every extracted capacitor scaled by the kit's 1.1 of its wcs cap corner, at the two
corners where access is longest. After a release, Q follows the output latch as it comes up with
VDDP; wake_q_quiet holds every such move of Q at least 1 ns before READY rises.

### 5.1 The bit cell
The cell's margins are judged on the cell extracted from its layout. The read static noise margin is
taken on each lobe of the butterfly on its own, with the word line and both bit lines at VDD, at the
five corners above and at three more where read stability is worst: fs_low_hot (fs, 1.08 V, 105 C),
ff_low_hot (ff, 1.08 V, 105 C) and fs_high_cold (fs, 1.32 V, -40 C).

| row | limit | tt | ss_hot | ss_cold | ff_hot | sf_cold | fs_low_hot | ff_low_hot | fs_high_cold |
|---|---|---|---|---|---|---|---|---|---|
| snm_q_high, mV | at least 120 | {{row snm_q_high tt .1f}} | {{row snm_q_high ss_hot .1f}} | {{row snm_q_high ss_cold .1f}} | {{row snm_q_high ff_hot .1f}} | {{row snm_q_high sf_cold .1f}} | {{row snm_q_high fs_low_hot .1f}} | {{row snm_q_high ff_low_hot .1f}} | {{row snm_q_high fs_high_cold .1f}} |
| snm_q_low, mV | at least 120 | {{row snm_q_low tt .1f}} | {{row snm_q_low ss_hot .1f}} | {{row snm_q_low ss_cold .1f}} | {{row snm_q_low ff_hot .1f}} | {{row snm_q_low sf_cold .1f}} | {{row snm_q_low fs_low_hot .1f}} | {{row snm_q_low ff_low_hot .1f}} | {{row snm_q_low fs_high_cold .1f}} |

The write margin is the highest level of the driven bit line that still flips the cell, with the other
bit line at VDD and the word line at VDD less the header's 60 mV drop budget, as a share of VDD.

| row | limit | tt | ss_hot | ss_cold | ff_hot | sf_cold |
|---|---|---|---|---|---|---|
| write_bl, through BL | at least 0.2 | {{row write_bl tt .3f}} | {{row write_bl ss_hot .3f}} | {{row write_bl ss_cold .3f}} | {{row write_bl ff_hot .3f}} | {{row write_bl sf_cold .3f}} |
| write_blb, through BLB | at least 0.2 | {{row write_blb tt .3f}} | {{row write_blb ss_hot .3f}} | {{row write_blb ss_cold .3f}} | {{row write_blb ff_hot .3f}} | {{row write_blb sf_cold .3f}} |

Each lobe and each write side is also run over 40 fixed mismatch seeds at its worst corner, and its
sigma over its mean must be at most 0.1667, a mean of at least 6 sigma.

| row | corner | sigma over mean | mean in sigmas |
|---|---|---|---|
| snm_q_high_spread | ff_low_hot | {{row snm_q_high_spread ff_low_hot .4f}} | {{inverse snm_q_high_spread ff_low_hot .1f}} |
| snm_q_low_spread | ff_low_hot | {{row snm_q_low_spread ff_low_hot .4f}} | {{inverse snm_q_low_spread ff_low_hot .1f}} |
| write_bl_spread | sf_cold | {{row write_bl_spread sf_cold .4f}} | {{inverse write_bl_spread sf_cold .1f}} |
| write_blb_spread | sf_cold | {{row write_blb_spread sf_cold .4f}} | {{inverse write_blb_spread sf_cold .1f}} |

### 5.2 The array
The drawn array's rows read as follows. Its area includes the ties and wells past its edges. The
crosstalk row is the move of a floating precharged bit line over the swing of the next column's bit
line across the mirror line, on the extracted array; the cells' Metal2 shields hold it.

| row | limit | tt | ss_hot | ss_cold | ff_hot | sf_cold |
|---|---|---|---|---|---|---|
| array_area, um2 | at most 1664 | {{extreme array_area max .1f}} | | | | |
| array_bl_crosstalk, % | at most 10 | {{row array_bl_crosstalk tt .2f}} | {{row array_bl_crosstalk ss_hot .2f}} | {{row array_bl_crosstalk ss_cold .2f}} | {{row array_bl_crosstalk ff_hot .2f}} | {{row array_bl_crosstalk sf_cold .2f}} |
| array_crit_bl_cap, lumped against drawn bit lines, % | at most 3 | {{row array_crit_bl_cap tt .2f}} | {{row array_crit_bl_cap ss_hot .2f}} | {{row array_crit_bl_cap ss_cold .2f}} | {{row array_crit_bl_cap ff_hot .2f}} | {{row array_crit_bl_cap sf_cold .2f}} |
| array_crit_wl_cap, lumped against drawn word lines, % | at most 3 | {{row array_crit_wl_cap tt .2f}} | {{row array_crit_wl_cap ss_hot .2f}} | {{row array_crit_wl_cap ss_cold .2f}} | {{row array_crit_wl_cap ff_hot .2f}} | {{row array_crit_wl_cap sf_cold .2f}} |

The two line-load rows hold `array_crit`, the netlist that the macro's benches simulate, to the drawn
array: each line's capacitance is measured by a charge step on both netlists, and the row gives the
largest error over the lumped and the simulated lines.

### 5.3 The core
The core's rows read as follows. Its area includes the shapes that reach past its edges. The split row
is a read of the row farthest from the slices through the extracted core, with the controls driven by
the bench at the macro's timing at tt; the data lines' split at SAE is judged against the bit-line
floor. The same read on `array_crit` with the extracted slices stands beside it. The well-spacing row
is the project's own check of the kit's NW.b1 rule between the slices' VDDP wells and the array's VDD
wells, which the kit's DRC deck as sign-off runs it does not judge.

| row | limit | tt | ss_hot | ss_cold | ff_hot | sf_cold |
|---|---|---|---|---|---|---|
| core_area, um2 | at most 3500 | {{extreme core_area max .1f}} | | | | |
| core_well_spacing, n-wells on different nets, um | at least 1.8 | {{row core_well_spacing tt .3f}} | | | | |
| core_split_at_sae, DL-DLB at SAE, mV | at least 72 | {{row core_split_at_sae tt .1f}} | {{row core_split_at_sae ss_hot .1f}} | {{row core_split_at_sae ss_cold .1f}} | {{row core_split_at_sae ff_hot .1f}} | {{row core_split_at_sae sf_cold .1f}} |
| core_split_on_crit (stretch), the same on array_crit, mV | at least 72 | {{row core_split_on_crit tt .1f}} | {{row core_split_on_crit ss_hot .1f}} | {{row core_split_on_crit ss_cold .1f}} | {{row core_split_on_crit ff_hot .1f}} | {{row core_split_on_crit sf_cold .1f}} |

## 6. Margins
The margins below are the distance from each binding row's worst corner to its limit.

| row | worst corner | margin |
|---|---|---|
| access | {{worst access max}} | {{margin access max 4.0 .3f}} ns |
| bl_split | {{worst bl_split min}} | {{margin bl_split min 72 .1f}} mV |
| sa_offset | tt | {{margin sa_offset max 12 .2f}} mV |
| wake | {{worst wake max}} | {{margin wake max 20 .2f}} ns |
| pd_current | ff_hot | {{margin pd_current max 2 .3f}} uA |
| read_power | tt | {{margin read_power max 0.5 .3f}} mW |
| model_access | {{worst model_access max}} | {{margin model_access max 10 .2f}} % |
| seq_hold_fast, the tightest slack | fast Liberty corner | {{margin seq_hold_fast min 0 .3f}} ns |

The specification's goal for the split, the worst split at SAE over the offset's sigma, must be at
least 6; it reads {{goal split_over_sigma .1f}}.

## 7. What is not met
None of the specification's binding rows is open. These are not met:
- wake_fast (stretch, at most 5 ns): the first read after a release is taken at the next CLK rise, so
  release to data is a clock period and an access (section 4).
- clamp_energy (the project's row, the plan's budget line of 0.6 pJ a read): {{row clamp_energy tt .3f}} pJ at
  tt. The far word line falls 0.46 ns (tt) to 0.79 ns (ss_hot) after SAE, which waits for a split far
  above the 72 mV floor; stage 3 of the plan ends the word line at SAE.
- The plan's CI budget of 240 CPU-minutes is a budget of the project, not of the macro; `signoff/pending`
  says whether the last clean-clone run met it.
- Sign-off's extraction writes plain capacitors that no cap corner scales (access_cap_wcs stands in), and
  the kit's DRC deck as sign-off runs it does not judge the spacing of n-wells on different nets
  (an own check of the core stands in).

## 8. The timed model
`model/sram256.sv` is a SystemVerilog model of the macro with the same pins and a real output, IDD_UA,
for the macro's supply current in power-down (the sequencer's is not in it; it reads NaN while awake).
Its access time is the sum of the stages that time the read: clock gate, CLKP to SAE through the
control chain, SAE to the strobe, the latch, and the isolation gate with the output load. The bit-line split at SAE is a condition (at least 72 mV, else Q unknown), since
SAE comes from the inverter chain and not from the split. Its wake-up is the rail's recovery through the
header and the clock that follows. It marks Q unknown when a rule of section 4 is broken. Its parameters
are set per corner by `tools/model_check.py` from block runs of the clock gate, control, decoder, a bit
cell, the extracted slice, the output latch and the isolation gate, with VDDP fed through the header.

Each corner's parameters are committed in `model/parameters/`, and sign-off holds them equal to a fresh
set from `make model-parameters`. The model's clock rules are a period of at least 10 ns and CLK high
and low of at least 4.5 ns each; an access in a cycle that breaks one is lost.

The model's access against a short transistor run of the read path reads as follows; their difference
is the row model_access of section 5, and the model's access is held to 4.0 ns by the project's own row
model_access_time and to within 10 % of the access row by a goal, which reads
{{goal model_access_over_access .3f}}. The row model_split restates the read-path run's split at SAE,
the model's read condition; model_split_cut compares it with the transistor cut's.

| figure | tt | ss_hot | ss_cold | ff_hot | sf_cold |
|---|---|---|---|---|---|
| model access, ns | {{fig model_check.model_access_ns tt .3f}} | {{fig model_check.model_access_ns ss_hot .3f}} | {{fig model_check.model_access_ns ss_cold .3f}} | {{fig model_check.model_access_ns ff_hot .3f}} | {{fig model_check.model_access_ns sf_cold .3f}} |
| transistors' access (short cut), ns | {{fig model_check.cut_access_ns tt .3f}} | {{fig model_check.cut_access_ns ss_hot .3f}} | {{fig model_check.cut_access_ns ss_cold .3f}} | {{fig model_check.cut_access_ns ff_hot .3f}} | {{fig model_check.cut_access_ns sf_cold .3f}} |
| power-down current of the macro alone, VDDP at 0 V, uA | {{fig model_check.pd_current_ua tt .3f}} | {{fig model_check.pd_current_ua ss_hot .3f}} | {{fig model_check.pd_current_ua ss_cold .3f}} | {{fig model_check.pd_current_ua ff_hot .3f}} | {{fig model_check.pd_current_ua sf_cold .3f}} |

## 9. Not applicable
The macro has no linear feedback amplifier and no self-biased block, so it has no stability or start-up
rows. It has no bias current, no reference and no resistor in its signal path.

## 10. Plots
The plots are made by `tools/plots.py` (`make plots`) from the same runs.

Read access over the corners:

![access over the corners](access_corners.png)

A read of a 1 from the farthest cell at tt, with the bit lines, SAE and the MPSA's outputs:

![read waveforms](read_waveforms.png)

Wake-up through the sequencer at ss_hot:

![wake-up](wake_waveform.png)

The sense amplifier's offset over 40 mismatch samples at tt:

![offset histogram](offset_histogram.png)

The drawn sense slice (5.68 x 28.58 um), with its top edge under the array:

![sense slice layout](sense_slice_layout.png)

The core: the 16 x 16 array over its eight slices ({{extreme core_area max .1f}} um2):

![core layout](core_layout.png)

The bit cell's read butterfly at tt and at its worst corner, extracted (`signoff/bitcell.toml`):

![bit cell butterfly](bitcell_butterfly.png)

The drawn bit cell and the array:

![bit cell layout](bitcell_layout.png)

![array layout](array_layout.png)
