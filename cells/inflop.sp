* Input flop: edge-triggered at CLKP rise, on VDDP (zebra-wake sram256, IHP SG13G2, sg13_lv only).
* Ports: CLKP D Q VDDP VSS. Q = D sampled at CLKP rise [R1]; holds CE, WE, A, D for the whole cycle. No reset.
* Structure (22 transistors): one local clock inverter (CLKP -> CKN); a long-channel input inverter (hold delay,
* DN = not D; D sees gates only, so a D held high while VDDP is down finds no path into VDDP); master = transmission
* gate DN -> M (open while CLKP low) + inverter M -> MB + clocked inverter MB -> M (on while CLKP high); slave =
* clocked inverter MB -> S (on while CLKP high) + output inverter S -> Q + clocked inverter Q -> S (on while CLKP
* low). Q = D. Every feedback is clocked: no node is ever driven by two conducting paths (no ratioed write, and
* power-up from VDDP = 0 with CLKP low ends at leakage: 0.5 nA per flop tt, 26 nA ff_hot).
* (A 20-device version with a weak slave keeper instead of the last clocked inverter gave 320 ps tt clock-to-Q:
* the keeper's fight and its gate load on the slave; dropped.)
* Hold: the framer launches D 150 ps after CLK at the macro pin and the clock gate puts CLKP 70-152 ps after CLK
* (flop_own, 16 of these flops + 5 fF per gate), so D may change as early as 2 ps BEFORE CLKP (ss_cold) to 80 ps
* after it (ff_hot). A plain TG flop's hold is about its local clock inverter delay (the master TG's NMOS, gated by
* CKN, closes last), so the input inverter's pull-down is slowed (D rising -> M falling through that late NMOS is
* the worst edge). Flop hold (flop_own): -91 ps tt, -137 ps ss_cold, -65 ps ff_hot, -118 ps sf_cold; margin to
* the framer 135-146 ps at every corner. Clock-to-Q into 15 fF: 157/177 ps tt (rise/fall), 258/300 ps ss_cold.
* Setup (capture / clock-to-Q within 1.1x): 102-116 / 126-162 ps tt, 148-192 / 222-248 ps ss_cold.
* Junction areas: none given; the kit's sg13_lv subcircuit computes as/ad/ps/pd from w and ng (as=0).
* Bodies: the cell has no VDD port, so PMOS bodies sit on VDDP; NMOS bodies on VSS.
.subckt inflop CLKP D Q VDDP VSS
* Local clock inverter: drives about 3 fF (master TG NMOS, two feedback clock devices, slave PMOS clock device); its
* delay is the flop's raw hold time and part of clock-to-Q, but CLKP sees it: about 3 fF a flop (clock gate +6 ps tt).
XCP CKN CLKP VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u   ; CKN rise (CLKP fall, slave closes): not timing-critical
XCN CKN CLKP VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u   ; CKN fall (CLKP rise): closes the master TG, opens the slave PMOS
* Input inverter = hold delay on the D-rising edge (its NMOS), plain on the D-falling edge.
XIP DN D VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u        ; D falling -> M rising: that edge's hold was -250 ps ss_cold, so not slowed (setup)
XIN DN D VSS  VSS  sg13_lv_nmos w=0.15u l=0.40u        ; long channel: D rising -> M falling through the late NMOS is the hold edge
* Master transmission gate (open while CLKP low): drives only M (about 1.5 fF); small, so M moves slowly.
XMN DN CKN M VSS  sg13_lv_nmos w=0.15u l=0.13u         ; minimum: closes last (gate CKN), small keeps hold short
XMP DN CLKP M VDDP sg13_lv_pmos w=0.30u l=0.13u        ; passes the rising edge; gate CLKP closes first
* Master inverter M -> MB: drives the slave clocked inverter and the feedback gates.
XAP MB M VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u        ; drives only gates (slave input, feedback): about 3 fF
XAN MB M VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u        ; settles MB inside the setup time
* Master feedback clocked inverter MB -> M, on while CLKP high; clock devices next to M.
XFP1 fp MB VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u      ; only holds M against leakage: near minimum
XFP2 M CKN fp VDDP  sg13_lv_pmos w=0.30u l=0.13u       ; clock device, off while CLKP low (no fight with the TG)
XFN2 M CLKP fn VSS  sg13_lv_nmos w=0.15u l=0.13u       ; clock device, minimum
XFN1 fn MB VSS VSS  sg13_lv_nmos w=0.15u l=0.13u       ; minimum
* Slave clocked inverter MB -> S (on while CLKP high): S = not D; clock devices next to S. No keeper fight.
XSP1 sp MB VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u     ; pulls S up (Q fall) into about 4 fF, two in series
XSP2 S CKN sp VDDP   sg13_lv_pmos w=1.00u l=0.13u      ; clock device, on once CKN falls
XSN2 S CLKP sn VSS   sg13_lv_nmos w=0.50u l=0.13u      ; clock device, on at CLKP rise: starts clock-to-Q
XSN1 sn MB VSS VSS   sg13_lv_nmos w=0.50u l=0.13u      ; pulls S down (Q rise), two in series
* Output inverter S -> Q: 15 fF load (control or predecode input plus wire); fan-out about 5.
XOP Q S VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u         ; Q rise into 15 fF
XON Q S VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u         ; Q fall into 15 fF: wider than 1/2 P, Q fall was the slow edge
* Slave feedback clocked inverter Q -> S, on while CLKP low: holds S through the 5 ns low phase; minimum.
XKP1 kp Q VDDP VDDP  sg13_lv_pmos w=0.30u l=0.13u      ; only leakage to beat: near minimum
XKP2 S CLKP kp VDDP  sg13_lv_pmos w=0.30u l=0.13u      ; clock device, off while CLKP high
XKN2 S CKN kn VSS    sg13_lv_nmos w=0.15u l=0.13u      ; clock device, off while CLKP high
XKN1 kn Q VSS VSS    sg13_lv_nmos w=0.15u l=0.13u      ; minimum
.ends inflop
