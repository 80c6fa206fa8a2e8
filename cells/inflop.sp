* ==================================================================================================
* inflop.sp: input flop on VDDP, edge-triggered at CLKP rise
* ==================================================================================================
* Junction areas: the kit subcircuit's, from w and ng (as=0).
* Holds CE, WE, A and D for the whole cycle (design review R1). No reset.
* No VDD port, so the PMOS bodies tie to VDDP.
* Every feedback is clocked, so no node is driven by two conducting paths: no ratioed write, and a
* power-up from VDDP = 0 with CLKP low ends at leakage (0.5 nA a flop tt, 26 nA ff_hot).

.subckt inflop CLKP D Q VDDP VSS

* Local clock inverter
* Its delay is the flop's raw hold time; CLKP sees about 3 fF a flop (clock gate +6 ps tt).
XCP CKN CLKP VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u  ; CKN rise (CLKP fall, slave closes): not timing-critical
XCN CKN CLKP VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u  ; CKN fall (CLKP rise): closes the master, opens the slave PMOS

* Input inverter, the hold delay
* The framer launches D 150 ps after CLK and CLKP comes 70-152 ps after CLK (flop_own), so D may
* change from 2 ps before CLKP (ss_cold) to 80 ps after it (ff_hot). D rising, M falling through the
* master's late NMOS is the hold edge; D sees gates only, so a D held high with VDDP down has no path into VDDP.
XIP DN D VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u  ; D falling: its hold was -250 ps ss_cold, so not slowed (setup)
XIN DN D VSS  VSS  sg13_lv_nmos w=0.15u l=0.40u  ; long channel: hold -91 ps tt, -137 ps ss_cold; margin 135-146 ps

* Master transmission gate, open while CLKP is low
XMN DN CKN  M VSS  sg13_lv_nmos w=0.15u l=0.13u  ; minimum: closes last (gate CKN), small keeps hold short
XMP DN CLKP M VDDP sg13_lv_pmos w=0.30u l=0.13u  ; passes the rising edge; closes first

* Master inverter
XAP MB M VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u  ; drives only gates, about 3 fF
XAN MB M VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  ; settles MB inside the setup time

* Master feedback, on while CLKP is high
XFP1 fp MB   VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; holds M against leakage only: near minimum
XFP2 M  CKN  fp   VDDP sg13_lv_pmos w=0.30u l=0.13u  ; clock device, off while CLKP is low (no fight with the gate)
XFN2 M  CLKP fn   VSS  sg13_lv_nmos w=0.15u l=0.13u  ; clock device, minimum
XFN1 fn MB   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  ; minimum

* Slave clocked inverter, on while CLKP is high
XSP1 sp MB   VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u  ; pulls S up (Q fall) into 4 fF, two in series
XSP2 S  CKN  sp   VDDP sg13_lv_pmos w=1.00u l=0.13u  ; clock device, on once CKN falls
XSN2 S  CLKP sn   VSS  sg13_lv_nmos w=0.50u l=0.13u  ; clock device, on at CLKP rise: starts clock-to-Q
XSN1 sn MB   VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u  ; pulls S down (Q rise), two in series

* Output inverter
XOP Q S VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u  ; Q rise into 15 fF (control or predecode input and wire)
XON Q S VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u  ; wider than half the PMOS: Q fall was the slow edge

* Slave feedback, on while CLKP is low
XKP1 kp Q    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; holds S through the 5 ns low phase: leakage only
XKP2 S  CLKP kp   VDDP sg13_lv_pmos w=0.30u l=0.13u  ; clock device, off while CLKP is high
XKN2 S  CKN  kn   VSS  sg13_lv_nmos w=0.15u l=0.13u  ; clock device, off while CLKP is high
XKN1 kn Q    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  ; minimum
.ends inflop
