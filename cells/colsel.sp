* ==================================================================================================
* colsel.sp: column select, one transmission gate a line
* ==================================================================================================
* Junction areas: the kit subcircuit's, from w and ng (as=0).

.subckt colsel BL BLB DL DLB SEL SEL_N VDD VSS

* BL to DL
XNT BL SEL   DL VSS sg13_lv_nmos w=0.80u l=0.13u  ; write: with the 1.0u driver stack, 25 fF to 0 V well inside the 1.2 ns WL pulse at sf_cold, over the 0.15u cell pull-up
XPT BL SEL_N DL VDD sg13_lv_pmos w=0.80u l=0.13u  ; read near VDDP, where the NMOS is nearly off: a few kohm, DL follows within tens of ps

* BLB to DLB
XNTB BLB SEL   DLB VSS sg13_lv_nmos w=0.80u l=0.13u  ; mirror of XNT
XPTB BLB SEL_N DLB VDD sg13_lv_pmos w=0.80u l=0.13u  ; mirror of XPT
.ends colsel
