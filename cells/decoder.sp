* decoder: 4-to-16 row decoder of sram256 (hand-written, sg13_lv).
* Ports: A4R A3R A2R A1R WLEN WLOFF WL0 .. WL15 VDDP VDD VSS.
* Row r = A4..A1 binary (A4 MSB): WLr = WLEN and (A4A3 == r>>2) and (A2A1 == r&3), on VDDP.
* Structure: address complements (inverters) -> 2+2 static NAND2 predecode with inverters, giving
* active-high lines PA0..PA3 (A4,A3) and PB0..PB3 (A2,A1) -> per row NAND3(PA, PB, WLEN) -> inverter
* word-line driver on VDDP. Per word line an NMOS clamp to VSS gated by WLOFF (a VDD-level signal).
* All logic on VDDP; every PMOS body at VDD (the always-on rail), every NMOS body at VSS.
* Junction areas: the kit's sg13_lv subcircuit fills as/ad/ps/pd from w and ng (as=0).
* Loads designed for: WL = 32 access gates (w=0.30u l=0.13u) + 16 x 0.39 fF Metal3 = about 20-25 fF;
* predecode lines and WLEN/WLOFF run the array height (16 x 2.0 um = 32 um): about 6 fF of Metal2 each.
* Delay target: WLEN rise -> WL rise at 50 % about 0.15-0.25 ns at tt. Measured (benches/blocks/decoder_delay.sp,
* schematic, array16x16 load, VDDP = VDD - 60 mV): WLEN -> WL15 0.135 ns tt, 0.234 ns ss_cold, 0.223 ns ss_hot,
* 0.176 ns sf_cold, 0.093 ns ff_hot; WL 10-90 % rise 0.136 ns tt; WLEN fall -> WL fall 0.181 ns tt, 0.317 ns ss_cold;
* address pin -> predecode line 0.19 ns tt, 0.32 ns ss_cold (the address must settle that long before WLEN).
* Input loads for the blocks that drive it: WLEN about 40 fF (16 NAND3 inputs + 6 fF wire); each address
* about 4 fF; WLOFF about 16 x 0.3u gates + 6 fF wire, about 12 fF.

* ---- one NAND3 + driver + clamp per word line ----
* NAND3: WLEN (the last input to arrive) drives the NMOS next to the output, so the stack below it
* is already discharged when WLEN rises and the output falls through one stack delay.
.subckt dec_row PA PB WLEN WLOFF WL VDDP VDD VSS
XP1 N PA   VDDP VDD sg13_lv_pmos w=0.42u l=0.13u ; NAND3 pull-up: only restores N after WLEN falls (WL end), 3 in parallel
XP2 N PB   VDDP VDD sg13_lv_pmos w=0.42u l=0.13u ; NAND3 pull-up, as XP1
XP3 N WLEN VDDP VDD sg13_lv_pmos w=0.42u l=0.13u ; NAND3 pull-up on WLEN: sets WL fall (N rise) with the driver's NMOS
XN1 N  WLEN S1 VSS sg13_lv_nmos w=1.0u l=0.13u   ; NAND3 stack top (WLEN, last to arrive); 3 x 1.0u in series ~ 0.33u, pulls N (~6 fF) down in ~40 ps (estimate)
XN2 S1 PB   S2 VSS sg13_lv_nmos w=1.0u l=0.13u   ; NAND3 stack middle, predecode B
XN3 S2 PA   VSS VSS sg13_lv_nmos w=1.0u l=0.13u  ; NAND3 stack bottom, predecode A
* Word-line driver on VDDP: the PMOS sets WL rise into ~25 fF, the NMOS the WL fall (self-timed end).
XDP WL N VDDP VDD sg13_lv_pmos w=1.2u l=0.13u ng=2 ; driver pull-up into ~25 fF: WL 10-90 % in 0.14 ns at tt; ng=2 halves the drain area on WL
XDN WL N VSS VSS sg13_lv_nmos w=0.6u l=0.13u     ; driver pull-down: NMOS ~2x stronger per um; WLEN fall -> WL fall 0.18 ns tt, set mostly by N rising through one 0.42u PMOS
* Clamp: off in operation (WLOFF=0); in power-down the driver cannot pull WL up (VDDP ~0, WLEN=0),
* so the clamp only holds WL against junction leakage and coupling and must discharge a WL within 1 ns:
* 0.30u gives ~60 uA at 1.08 V (estimate), 25 fF x 1.08 V / 60 uA = 0.45 ns at ss_cold, and adds only ~0.5 fF to WL.
* Measured (benches/blocks/decoder_clamp.sp): WL peak during a VDDP ramp from 0 with WLOFF=1: 5.5 mV tt,
* 7.2 mV ss_cold; WLOFF rise -> WL15 < 10 % when power-down is entered with WL15 high: 0.23 ns tt, 0.33 ns ss_cold, 0.22 ns ff_hot
* (the driver's PMOS helps down to |Vtp| as VDDP collapses); WL in power-down at ff_hot: 0.01 mV.
XCL WL WLOFF VSS VSS sg13_lv_nmos w=0.30u l=0.13u ; WL clamp to VSS, gate on VDD-level WLOFF
.ends dec_row

* ---- predecode of one address pair (X1 high-order, X0 low-order) into 4 active-high lines ----
.subckt dec_pre X1 X0 P0 P1 P2 P3 VDDP VDD VSS
* complements: each drives 2 NAND2 inputs (~2 fF)
XI1P X1B X1 VDDP VDD sg13_lv_pmos w=0.42u l=0.13u ; complement of X1: light load, ~2x NMOS for equal edges
XI1N X1B X1 VSS  VSS sg13_lv_nmos w=0.21u l=0.13u ; complement of X1
XI0P X0B X0 VDDP VDD sg13_lv_pmos w=0.42u l=0.13u ; complement of X0
XI0N X0B X0 VSS  VSS sg13_lv_nmos w=0.21u l=0.13u ; complement of X0
* NAND2 k (k = 2*X1 + X0), then inverter to the active-high line Pk. Each Pk drives 4 NAND3 inputs
* (4 x (1.0u NMOS + 0.42u PMOS) gates, ~8 fF) plus 6 fF of wire: ~14 fF.
XA0 NB0 X1B X0B P0 VDDP VDD VSS dec_nand2
XA1 NB1 X1B X0  P1 VDDP VDD VSS dec_nand2
XA2 NB2 X1  X0B P2 VDDP VDD VSS dec_nand2
XA3 NB3 X1  X0  P3 VDDP VDD VSS dec_nand2
.ends dec_pre

* NAND2 (inputs A B, output NB) followed by an inverter to OUT; OUT drives ~14 fF
.subckt dec_nand2 NB A B OUT VDDP VDD VSS
XP1 NB A VDDP VDD sg13_lv_pmos w=0.42u l=0.13u ; NAND2 pull-up, drives only the inverter's ~2.5 fF
XP2 NB B VDDP VDD sg13_lv_pmos w=0.42u l=0.13u ; NAND2 pull-up
XN1 NB A M  VSS sg13_lv_nmos w=0.5u l=0.13u    ; NAND2 stack, 2 x 0.5u ~ one 0.25u NMOS
XN2 M  B VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; NAND2 stack
XIP OUT NB VDDP VDD sg13_lv_pmos w=1.0u l=0.13u ; predecode line pull-up: ~14 fF in ~40 ps
XIN OUT NB VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ; predecode line pull-down
.ends dec_nand2

.subckt decoder A4R A3R A2R A1R WLEN WLOFF WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VDD VSS
XPREA A4R A3R PA0 PA1 PA2 PA3 VDDP VDD VSS dec_pre ; rows 4*k .. 4*k+3 share PAk (k = A4A3)
XPREB A2R A1R PB0 PB1 PB2 PB3 VDDP VDD VSS dec_pre ; row 4*j+k uses PBk (k = A2A1)
* wire loads of the lines that run the array height (32 um of Metal2, ~0.2 fF/um)
XCPA0 PA0 VSS cparasitic c=6f
XCPA1 PA1 VSS cparasitic c=6f
XCPA2 PA2 VSS cparasitic c=6f
XCPA3 PA3 VSS cparasitic c=6f
XCPB0 PB0 VSS cparasitic c=6f
XCPB1 PB1 VSS cparasitic c=6f
XCPB2 PB2 VSS cparasitic c=6f
XCPB3 PB3 VSS cparasitic c=6f
XCWLEN WLEN VSS cparasitic c=6f
XCWLOFF WLOFF VSS cparasitic c=6f
XR0  PA0 PB0 WLEN WLOFF WL0  VDDP VDD VSS dec_row
XR1  PA0 PB1 WLEN WLOFF WL1  VDDP VDD VSS dec_row
XR2  PA0 PB2 WLEN WLOFF WL2  VDDP VDD VSS dec_row
XR3  PA0 PB3 WLEN WLOFF WL3  VDDP VDD VSS dec_row
XR4  PA1 PB0 WLEN WLOFF WL4  VDDP VDD VSS dec_row
XR5  PA1 PB1 WLEN WLOFF WL5  VDDP VDD VSS dec_row
XR6  PA1 PB2 WLEN WLOFF WL6  VDDP VDD VSS dec_row
XR7  PA1 PB3 WLEN WLOFF WL7  VDDP VDD VSS dec_row
XR8  PA2 PB0 WLEN WLOFF WL8  VDDP VDD VSS dec_row
XR9  PA2 PB1 WLEN WLOFF WL9  VDDP VDD VSS dec_row
XR10 PA2 PB2 WLEN WLOFF WL10 VDDP VDD VSS dec_row
XR11 PA2 PB3 WLEN WLOFF WL11 VDDP VDD VSS dec_row
XR12 PA3 PB0 WLEN WLOFF WL12 VDDP VDD VSS dec_row
XR13 PA3 PB1 WLEN WLOFF WL13 VDDP VDD VSS dec_row
XR14 PA3 PB2 WLEN WLOFF WL14 VDDP VDD VSS dec_row
XR15 PA3 PB3 WLEN WLOFF WL15 VDDP VDD VSS dec_row
.ends decoder
