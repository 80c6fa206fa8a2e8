* Column select: one transmission gate from BL to DL and one from BLB to DLB.
* Ports: BL BLB DL DLB SEL SEL_N VDD VSS. SEL=1 (SEL_N=0) connects the column to the data lines.
* PMOS bodies to VDD (the always-on rail), NMOS bodies to VSS.
* Junction areas: none given; the kit's sg13_lv subcircuit fills as/ad/ps/pd from w and ng (as=0).
* Reads pass a split near VDDP (the PMOS carries it); writes pull a line to 0 V (the NMOS carries it).
.subckt colsel BL BLB DL DLB SEL SEL_N VDD VSS
XNT  BL  SEL   DL  VSS sg13_lv_nmos w=0.80u l=0.13u  ; write path: with the 1.0u write-driver stack it pulls about 25 fF of bit line to 0 V in well under the 1.2 ns word-line pulse at sf_cold, and overpowers the 0.15u cell pull-up
XPT  BL  SEL_N DL  VDD sg13_lv_pmos w=0.80u l=0.13u  ; read path near VDDP (the NMOS is nearly off there): a few kOhm, so the small data-line node follows the bit-line split within tens of ps
XNTB BLB SEL   DLB VSS sg13_lv_nmos w=0.80u l=0.13u  ; mirror of XNT
XPTB BLB SEL_N DLB VDD sg13_lv_pmos w=0.80u l=0.13u  ; mirror of XPT
.ends colsel
