* Clock gate: CLKP = CLK and not WLOFF, on the always-on VDD (zebra-wake sram256, IHP SG13G2, sg13_lv).
* Ports: CLK WLOFF CLKP VDD VSS. WLOFF=1 holds CLKP low, so the periphery powers up in precharge [R8].
* WLOFF changes only while CLK is low, so CLKP never gets a runt pulse from it.
* Structure: WLOFF inverter, NAND2(CLK, WLOFF_N), output inverter (the brief's NAND + inverter).
* Load: 15 input-flop clock pins (cells/inflop.sp: about 3 fF each) + the control's CLKP input
* (about 3 fF) + periphery clock wire: about 40 fF.
* Junction areas: none given; the kit's sg13_lv subcircuit computes as/ad/ps/pd from w and ng (as=0).
* All PMOS bodies on VDD, NMOS bodies on VSS.
.subckt clkgate CLK WLOFF CLKP VDD VSS
* WLOFF inverter: static (WLOFF moves only in CLK low), so minimum size; it is off the clock path.
XPW WLOFFN WLOFF VDD VDD sg13_lv_pmos w=0.30u l=0.13u  ; minimum-ish, not in the clock path
XNW WLOFFN WLOFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum
* NAND2: drives only the output inverter (about 10 fF). CLK->CLKP must stay well under the framer's
* 150 ps launch delay (hold of the input flops): 117 ps tt / 187 ps ss_cold with a 1u NAND and 4u/2u output,
* so both stages were widened: now 90 ps tt, 144 ps ss_cold, 66 ps ff_hot (ctrl_timing, CLK pin 50 % to CLKP 50 %).
XPA CKN CLK    VDD VDD sg13_lv_pmos w=1.5u l=0.13u  ; CKN rise (CLKP fall) into 10 fF
XPB CKN WLOFFN VDD VDD sg13_lv_pmos w=1.5u l=0.13u  ; parallel pull-up for the WLOFF input, static
XNA CKN CLK  n1  VSS sg13_lv_nmos w=2.0u l=0.13u    ; two in series, 1u effective: CKN fall (CLKP rise) edge
XNB n1  WLOFFN VSS VSS sg13_lv_nmos w=2.0u l=0.13u  ; series partner, gate static high in operation
* Output inverter: 40 fF load; P 5u, N 2.5u: fan-out about 4.
XPO CLKP CKN VDD VDD sg13_lv_pmos w=5.0u l=0.13u ng=2  ; CLKP rise edge into 40 fF
XNO CLKP CKN VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2  ; CLKP fall edge into 40 fF
.ends clkgate
