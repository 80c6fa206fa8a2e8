# Block design: the reasons behind the sizes and structures

## 1. Scope
This document keeps the design reasoning of each block that is too long for a comment beside its
devices: structures, sizing arguments and the block runs that set them. Figures are quoted as the block
files gave them when they were written, from the block decks named with them (schematic unless the
text says extracted); later runs of the macro are in the datasheet.

## 2. Clock gate (`cells/clkgate.sp`)
First cut of the clock gate: with a 1u NAND2 and a 4u/2u output inverter, CLK to CLKP was 117 ps at
tt and 187 ps at ss_cold, too close to the framer's 150 ps launch for the input flops' hold, so both
stages were widened (now 90 ps tt, 144 ps ss_cold, 66 ps ff_hot; ctrl_timing, CLK pin 50 % to CLKP
50 %). The gate is the NAND2 and inverter of the architecture; the output load of about 40 fF is 15
input-flop clock pins (cells/inflop.sp, about 3 fF each), the control's CLKP input (about 3 fF) and
the periphery clock wire.

## 3. Multi-point sense amplifier (`cells/mpsa.sp`)
Offset reasoning behind the sizes: the input pair's Vth mismatch refers straight to the input; the
latch devices' mismatch is only partly divided by the input pair's gain, since the latch NMOS conduct
as soon as SAE rises (their gates sit near VDDP). The preloaded split is a DC copy of the data lines
and carries no mismatch. With sigma(dVth) = 4 mV um / sqrt(WL) (Pelgrom estimate), the latch PMOS
(1.2u/0.3u, 0.36 um2) come to about 6.6 mV, the latch NMOS (1.5u/0.3u, 0.45 um2) about 6 mV, and the
input pair (3u/0.3u, 0.9 um2, 6.9 times a 1u/0.13u pair whose sigma is about 11 mV) about 4.2 mV.
These sizes gave 7.3 mV of offset sigma on 10 seeds at tt, where 2u/0.3u inputs with 1u/0.2u latches
gave 10.1 mV.

## 4. Input flop (`cells/inflop.sp`)
The flop has 22 transistors: a local clock inverter (CLKP to CKN), a long-channel input inverter (the
hold delay, DN = not D), a master of a transmission gate DN to M (open while CLKP is low), an inverter
M to MB and a clocked inverter MB to M (on while CLKP is high), and a slave of a clocked inverter MB
to S (on while CLKP is high), an output inverter S to Q and a clocked inverter Q to S (on while CLKP
is low). A 20-device version with a weak slave keeper in place of the last clocked inverter gave
320 ps clock-to-Q at tt, from the keeper's fight and its gate load on the slave, and was dropped.
Hold: a plain transmission-gate flop's hold is about its local clock inverter's delay (the master's
NMOS, gated by CKN, closes last), so the input inverter's pull-down is slowed. The framer launches D
150 ps after CLK at the macro pin and the clock gate puts CLKP 70-152 ps after CLK (flop_own: 16
flops and 5 fF on each clock gate). Figures of flop_own: hold -91 ps tt, -137 ps ss_cold, -65 ps
ff_hot, -118 ps sf_cold, a margin to the framer of 135-146 ps at every corner; clock-to-Q into 15 fF
157/177 ps tt (rise/fall), 258/300 ps ss_cold; setup (capture / clock-to-Q within 1.1 x) 102-116 /
126-162 ps tt, 148-192 / 222-248 ps ss_cold; power-up leakage 0.5 nA a flop tt, 26 nA ff_hot.

## 5. Row decoder (`cells/decoder.sp`)
Structure: address complements, a 2+2 static NAND2 predecode with inverters giving active-high lines
PA0..PA3 (A4, A3) and PB0..PB3 (A2, A1), then per row a NAND3 (PA, PB, WLEN) and an inverter
word-line driver on VDDP, and per word line an NMOS clamp to VSS gated by WLOFF. Row r is A4..A1 in
binary (A4 the MSB): WLr = WLEN and (A4A3 == r >> 2) and (A2A1 == r & 3). Loads designed for: a word
line of 32 access gates (w=0.30u l=0.13u) and 16 x 0.39 fF of Metal3, about 20-25 fF; the predecode
lines, WLEN and WLOFF run the array's height (16 x 2.0 um = 32 um), about 6 fF of Metal2 each. Input
loads it presents: WLEN about 40 fF (16 NAND3 inputs and 6 fF of wire), each address about 4 fF,
WLOFF about 12 fF (16 x 0.3u gates and 6 fF of wire). Delay target: WLEN rise to WL rise at 50 %
about 0.15-0.25 ns at tt. Measured (benches/blocks/decoder_delay.sp, schematic, array16x16 load,
VDDP = VDD - 60 mV): WLEN to WL15 0.135 ns tt, 0.234 ns ss_cold, 0.223 ns ss_hot, 0.176 ns sf_cold,
0.093 ns ff_hot; WL 10-90 % rise 0.136 ns tt; WLEN fall to WL fall 0.181 ns tt, 0.317 ns ss_cold;
address pin to predecode line 0.19 ns tt, 0.32 ns ss_cold. Clamp: 0.30u gives about 60 uA at 1.08 V
(estimate), so 25 fF x 1.08 V / 60 uA = 0.45 ns at ss_cold, and it adds about 0.5 fF to WL. Measured
(benches/blocks/decoder_clamp.sp): WL peak during a VDDP ramp from 0 with WLOFF=1 5.5 mV tt, 7.2 mV
ss_cold; WLOFF rise to WL15 under 10 % when power-down is entered with WL15 high 0.23 ns tt, 0.33 ns
ss_cold, 0.22 ns ff_hot (the driver's PMOS helps down to |Vtp| as VDDP collapses); WL in power-down
at ff_hot 0.01 mV.

## 6. SR output latch (`cells/outlatch.sp`)
Function: while SAS=1, SOB low sets QIB=0 (data 1), SO low sets QIB=1 (data 0), and both high (a
precharged MPSA) hold; while SAS=0 the latch holds whatever SO/SOB do, since the MPSA outputs reset to
the data lines in precharge. Set and reset: two-NMOS stacks (buffered input and SAS) pull one node low
while two-PMOS stacks (input and SAS_N) pull the other high; the keepers are weak, so the stacks win at
sf_cold (slow NMOS, fast PMOS) with about 3x drive. SO and SOB each see one small inverter and one 1.2u
PMOS gate (about 3 fF), the same on both sides, so the MPSA sees a small symmetric load.

## 7. Control (`cells/control.sp`)
The cycle, with tt figures from CLKP rise (benches/blocks/ctrl_timing.sp gives every corner): T1 is
CLKP delayed by at least 1.5 x the input flop's clock-to-Q and gates CER and A0R, settled by then.
ACC = CK and T1 and CER is the access; CK (CLKP buffered) in the AND returns everything at CLKP fall.
PREx_N (the selected column only) and PRED_N rise at T1; the other column's PRE_N stays low (the
clamp). SELx/SELx_N follow ACC. WLEN rises at T2 = T1 + 2 stages, after SEL. In a read, SAE comes at
ACC plus a chain (about 0.55 ns after WLEN) and SAS 2 stages later; WLEN and SELx end at TRE (about
0.2 ns after SAE: a self-timed word-line end); SAE, SAS and PRED_N stay up to CLKP fall. In a write,
WDEN rises with SEL; a second chain, started at TRE only in a write (so reads don't toggle it), ends
WLEN (KW_N); WDEN ends 2 stacked stages and 2 inverters after KW_N, after WLEN. At CLKP fall, ACC
falls through CK in 2 gates; the precharge group (PRE0_N, PRE1_N, PRED_N) uses CKD, CK delayed 2
more stages, so SAS (the SR latch's strobe) closes before PRED_N resets SO/SOB.

## 8. Bench stimulus (`tools/gen_stimulus.py`)
Coverage of the stimulus: crit_path's two decks (checkerboard and inverse, run one after another) cover
17 words, word 30 and the odd words whose bit 7 is column 15, each written and read once; along the
odd words the data toggles every cycle (the checkerboard alternates by row), and A0 toggles between
word 30 and its neighbours. full_array reads every word twice at typical; the access bench toggles A0
every cycle at every corner. access reads a 1 and a 0 from the farthest cell (row 15, column 15: word
31, bit 7) right after a write of the opposite data in its slice (word 30, column 14), and reads right
after A0 toggles. wake presents a write of inverted data to a critical word while the macro sleeps;
the release comes just after an edge, the first read is taken at the next edge, and every retained
word of the critical row and column is read back.

## 9. Offset search (`benches/sa_offset.sp`)
Results of the offset search (schematic, tt): 0.2 mV with no mismatch; over 40 fixed seeds a sigma of
6.8 mV (mean 0.2 mV, worst -17.7 mV); about 18 s a sample. The known-answer cases
tests/cases/sa_offset_kat_pos.sp and sa_offset_kat_neg.sp give +20.2 and -19.8 mV. The search: the
decision at xs = -80 and +80 (about -86 mV and +86 mV of split at tt) must be 0 and 1, each resolved to
more than half of VDDP; then 8 bisection steps (0.6 mV) on xs; a last run at the bracket's midpoint
measures the split there, and that fresh measure is printed once as offset_mv, the bit-line split at
which the amplifier is balanced (positive: it needs BL above BLB by that much to read a 1). The cycle
follows the contract's tt timing from CLKP rise at 0 ns: PRE0_N, PRED_N and SEL0 released at 0.4 ns,
the split injected at 0.6-0.7 ns through kit MIM capacitors (cap_cmim 1.5u x 1.5u, about 3.4 fF) from
BL0 and BLB0 to bench PWL sources, the SAE buffer input at 0.92 ns (SAE about 1.0 ns), SEL0 off 0.25 ns
after SAE as the control does, and the decision SO-SOB read at 1.6 ns.

## 10. Slice read deck (`benches/blocks/slice_read.sp`)
Results of this deck (schematic, worst over its 7 reads, no read or write error at any of these
corners): tt bl_split 789 mV, so_over_dl 0.66, t_resolve 92 ps, dl_win_min 0.88 V; ss_cold 456 mV,
0.77, 150 ps, 0.79 V; sf_cold 492 mV, 0.81, 124 ps, 0.80 V; ff_hot 900 mV, 0.58, 76 ps, 0.96 V. The
splits are large because the deck's timing is fixed PWL at the contract's tt values; the control's own
chain sets the real SAE time at each corner.

## 11. Slice layout channels (`layout/sense_slice.py`)
Channel plan: each row sends its source/drain strips to one side and its gate contacts to the other,
as Metal1 stubs into a channel, where each lands on a horizontal Metal2 track of its net; Metal3 links
join a net's tracks in different channels. S12, G23 and M are each shared by the rows on both sides,
so a net reached from both sides sits between those reached from one. In S12, empty slots keep DL and
DLB off each other and off the bit-line tracks; in M, they keep the latch's gate contacts clear of the
other stubs. "VDDP~2" is a second VDDP track in S12, joined by the VDDP link: one track low for R1 and
one high for R2's precharge keeps the supply stubs from crossing the column-select stubs.
