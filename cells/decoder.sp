* ==================================================================================================
* decoder.sp: 4-to-16 row decoder with word-line clamps
* ==================================================================================================
* Junction areas: the kit subcircuit's, from w and ng (as=0).
* Logic on VDDP, PMOS bodies on VDD; the clamps' gate WLOFF is a VDD-level signal.

* --------------------------------------------------------------------------------------------------
* Row: NAND3, word-line driver, clamp
* --------------------------------------------------------------------------------------------------
* WLEN, the last input to arrive, drives the NMOS next to the output: the stack below is already
* discharged when WLEN rises, and N falls through one stack delay.
.subckt dec_row PA PB WLEN WLOFF WL VDDP VDD VSS

* NAND3
XP1 N  PA   VDDP VDD sg13_lv_pmos w=0.42u l=0.13u  ; only restores N after WLEN falls, 3 in parallel
XP2 N  PB   VDDP VDD sg13_lv_pmos w=0.42u l=0.13u  ; as XP1
XP3 N  WLEN VDDP VDD sg13_lv_pmos w=0.42u l=0.13u  ; sets WL fall (N rise) with the driver's NMOS
XN1 N  WLEN S1   VSS sg13_lv_nmos w=1.0u l=0.13u   ; 3 x 1.0u in series, about 0.33u: N (6 fF) down in about 40 ps (estimate)
XN2 S1 PB   S2   VSS sg13_lv_nmos w=1.0u l=0.13u   ; predecode B
XN3 S2 PA   VSS  VSS sg13_lv_nmos w=1.0u l=0.13u   ; predecode A

* Word-line driver, into 20-25 fF: 32 access gates and 16 x 0.39 fF of Metal3
XDP WL N VDDP VDD sg13_lv_pmos w=1.2u l=0.13u ng=2  ; WL 10-90 % in 0.14 ns at tt; ng=2 halves the drain area on WL
XDN WL N VSS  VSS sg13_lv_nmos w=0.6u l=0.13u       ; NMOS about 2x stronger a um; WL fall (0.18 ns tt) is set by N rising through one 0.42u PMOS

* Clamp, off while WLOFF=0
* In power-down the driver cannot hold WL (VDDP near 0), so the clamp holds it against leakage and
* coupling, and must empty a word line within 1 ns.
XCL WL WLOFF VSS VSS sg13_lv_nmos w=0.30u l=0.13u      ; about 60 uA at 1.08 V (estimate): 25 fF in 0.45 ns at ss_cold; 0.5 fF on WL
.ends dec_row

* --------------------------------------------------------------------------------------------------
* Predecode of one address pair into four active-high lines
* --------------------------------------------------------------------------------------------------
.subckt dec_pre X1 X0 P0 P1 P2 P3 VDDP VDD VSS

* Complements, each into two NAND2 inputs (2 fF)
XI1P X1B X1 VDDP VDD sg13_lv_pmos w=0.42u l=0.13u  ; light load, about 2x the NMOS for equal edges
XI1N X1B X1 VSS  VSS sg13_lv_nmos w=0.21u l=0.13u
XI0P X0B X0 VDDP VDD sg13_lv_pmos w=0.42u l=0.13u
XI0N X0B X0 VSS  VSS sg13_lv_nmos w=0.21u l=0.13u

* Line k = 2 X1 + X0, into 14 fF: four NAND3 inputs (8 fF) and 6 fF of wire
XA0 NB0 X1B X0B P0 VDDP VDD VSS dec_nand2
XA1 NB1 X1B X0  P1 VDDP VDD VSS dec_nand2
XA2 NB2 X1  X0B P2 VDDP VDD VSS dec_nand2
XA3 NB3 X1  X0  P3 VDDP VDD VSS dec_nand2
.ends dec_pre

* --------------------------------------------------------------------------------------------------
* Predecode gate: NAND2 and line driver
* --------------------------------------------------------------------------------------------------
.subckt dec_nand2 NB A B OUT VDDP VDD VSS

* NAND2
XP1 NB A VDDP VDD sg13_lv_pmos w=0.42u l=0.13u  ; drives only the inverter's 2.5 fF
XP2 NB B VDDP VDD sg13_lv_pmos w=0.42u l=0.13u
XN1 NB A M    VSS sg13_lv_nmos w=0.5u l=0.13u   ; 2 x 0.5u, about one 0.25u NMOS
XN2 M  B VSS  VSS sg13_lv_nmos w=0.5u l=0.13u

* Line driver
XIP OUT NB VDDP VDD sg13_lv_pmos w=1.0u l=0.13u  ; 14 fF in about 40 ps
XIN OUT NB VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
.ends dec_nand2

* --------------------------------------------------------------------------------------------------
* Decoder
* --------------------------------------------------------------------------------------------------
* The address must settle before WLEN: pin to predecode line 0.19 ns tt, 0.32 ns ss_cold (decoder_delay).
.subckt decoder A4R A3R A2R A1R WLEN WLOFF WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VDD VSS

* Predecode
XPREA A4R A3R PA0 PA1 PA2 PA3 VDDP VDD VSS dec_pre  ; rows 4k .. 4k+3 share PAk (k = A4A3)
XPREB A2R A1R PB0 PB1 PB2 PB3 VDDP VDD VSS dec_pre  ; row 4j+k uses PBk (k = A2A1)

* Wires the array's height: 32 um of Metal2 at about 0.2 fF/um
XCPA0   PA0   VSS cparasitic c=6f
XCPA1   PA1   VSS cparasitic c=6f
XCPA2   PA2   VSS cparasitic c=6f
XCPA3   PA3   VSS cparasitic c=6f
XCPB0   PB0   VSS cparasitic c=6f
XCPB1   PB1   VSS cparasitic c=6f
XCPB2   PB2   VSS cparasitic c=6f
XCPB3   PB3   VSS cparasitic c=6f
XCWLEN  WLEN  VSS cparasitic c=6f
XCWLOFF WLOFF VSS cparasitic c=6f

* Rows: r = A4..A1, A4 the most significant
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
