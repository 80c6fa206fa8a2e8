* Output isolation (zebra-wake sram256, IHP SG13G2, sg13_lv), on the always-on VDD.
* Ports: QIB PD Q VDD VSS.  Q = NOR(QIB, PD): Q follows the latched data (QIB = data inverted) and is 0
* in power-down (PD=1), when VDDP and so QIB collapse; no input floats into a crowbar: PD turns the
* NMOS on and the series PMOS off.
* Load: a kit register input (sg13g2_dfrbp_1 D pin, about 2 fF) plus 20 fF of wire.
* Junction areas: none given; the kit's sg13_lv subcircuit computes as/ad/ps/pd from w and ng (as=0).
* PMOS bodies on VDD, NMOS bodies on VSS.
.subckt iso QIB PD Q VDD VSS
XP1 n1 PD  VDD VDD sg13_lv_pmos w=3.0u l=0.13u  ; series pull-up, 1.5u effective: Q rise (read 1) into 22 fF; 2u gave 0.08-0.11 ns at tt
XP2 Q  QIB n1  VDD sg13_lv_pmos w=3.0u l=0.13u  ; QIB input on the output side (the switching input): less charge to move
XN1 Q  QIB VSS VSS sg13_lv_nmos w=1.2u l=0.13u  ; Q fall (read 0) into 22 fF; 0.6u gave 0.12 ns QIB->Q at tt, 1.2u halves it; QIB load about 4 fF
XN2 Q  PD  VSS VSS sg13_lv_nmos w=0.6u l=0.13u  ; power-down clamp of Q to 0
.ends iso
