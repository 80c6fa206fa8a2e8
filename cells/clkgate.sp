* ==================================================================================================
* clkgate.sp: clock gate of the periphery, on VDD
* ==================================================================================================
* Junction areas: the kit subcircuit's, from w and ng (as=0).

.subckt clkgate CLK WLOFF CLKP VDD VSS

* WLOFF inverter
* WLOFF changes only while CLK is low, so CLKP gets no runt pulse from it and this stage is static.
XPW WLOFFN WLOFF VDD VDD sg13_lv_pmos w=0.30u l=0.13u  ; off the clock path
XNW WLOFFN WLOFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum

* NAND2 of CLK and WLOFFN
* WLOFF=1 holds CLKP low, so the periphery powers up in precharge (design review R8). CLK to CLKP
* must stay well under the framer's 150 ps launch, the input flops' hold (doc/design-notes.md, section 3).
XPA CKN CLK    VDD VDD sg13_lv_pmos w=1.5u l=0.13u  ; CKN rise (CLKP fall) into 10 fF
XPB CKN WLOFFN VDD VDD sg13_lv_pmos w=1.5u l=0.13u  ; WLOFF input, static
XNA CKN CLK    n1  VSS sg13_lv_nmos w=2.0u l=0.13u  ; two in series, 1u effective: CKN fall (CLKP rise)
XNB n1  WLOFFN VSS VSS sg13_lv_nmos w=2.0u l=0.13u  ; series partner, gate high in operation

* Output inverter
* 40 fF: 15 flop clock pins (about 3 fF each), the control's CLKP input (3 fF) and wire. With the
* NAND2: 90 ps tt, 144 ps ss_cold, 66 ps ff_hot (ctrl_timing, CLK 50 % to CLKP 50 %).
XPO CLKP CKN VDD VDD sg13_lv_pmos w=5.0u l=0.13u ng=2  ; CLKP rise, fan-out about 4
XNO CLKP CKN VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2  ; CLKP fall
.ends clkgate
