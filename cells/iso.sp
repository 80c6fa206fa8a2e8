* ==================================================================================================
* iso.sp: output isolation on VDD, Q = NOR(QIB, PD)
* ==================================================================================================
* Junction areas: the kit subcircuit's, from w and ng (as=0).
* PD=1 turns the NMOS on and the series PMOS off, so QIB floating with VDDP down draws no crowbar.

.subckt iso QIB PD Q VDD VSS

* Pull-up, into 22 fF: a kit register's D pin (2 fF) and 20 fF of wire
XP1 n1 PD  VDD VDD sg13_lv_pmos w=3.0u l=0.13u  ; series pair, 1.5u effective: Q rise (read 1); 2u gave 0.08-0.11 ns at tt
XP2 Q  QIB n1  VDD sg13_lv_pmos w=3.0u l=0.13u  ; switching input on the output side: less charge to move

* Pull-down
XN1 Q QIB VSS VSS sg13_lv_nmos w=1.2u l=0.13u  ; Q fall (read 0): 0.6u gave 0.12 ns QIB to Q at tt, 1.2u halves it; 4 fF on QIB
XN2 Q PD  VSS VSS sg13_lv_nmos w=0.6u l=0.13u  ; power-down clamp of Q to 0
.ends iso
