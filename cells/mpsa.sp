* ==================================================================================================
* mpsa.sp: multi-point sense amplifier of the sense slice
* ==================================================================================================
* After "A Multi-Point Sense Amplifier and High-Speed Bit-Line Scheme for Embedded SRAM".
* Junction areas: the kit subcircuit's, from w and ng (as=0).

* --------------------------------------------------------------------------------------------------
* Which pair splits, which is equalised, and when
* --------------------------------------------------------------------------------------------------
* SO/SOB split before SAE: while SAE is low, XPT/XPTB tie DL to SO and DLB to SOB, and XPC/XPCB have
* their sources on DL/DLB, so the outputs carry the data-line split (no current: the tail is off) from
* the moment a column select joins a bit-line pair.
* X/XB, under the cross-coupled NMOS, are equalised by XPEQ while SAE is low.
* SAE rising turns XPT/XPTB and XPEQ off and the tail on: the crossed input pair pulls harder on the
* side whose data line is lower, already lower at its output, and the latch regenerates with no static
* current. The winner stays at its data line through its PMOS; the loser goes to VSS.
* While PRED_N is low the outputs reset to the precharged data lines, and XPRE ties SO to SOB.
* SO follows DL: reading a 1, DLB falls, SOB resolves low and SO stays high.

* --------------------------------------------------------------------------------------------------
* Offset and sizes
* --------------------------------------------------------------------------------------------------
* Pelgrom estimate: sigma(dVth) = 4 mV um / sqrt(WL). These sizes gave 7.3 mV on 10 seeds at tt,
* where 2u/0.3u inputs with 1u/0.2u latches gave 10.1 mV.

.subckt mpsa DL DLB SAE PRED_N SO SOB VDD VSS

* Cross-coupled PMOS, sources on the data lines
XPC  SO  SOB DL  VDD sg13_lv_pmos w=1.20u l=0.30u  ; 0.36 um2 (sigma 4/sqrt(0.36) = 6.6 mV), as it joins the regeneration early; holds the winner at its data line
XPCB SOB SO  DLB VDD sg13_lv_pmos w=1.20u l=0.30u  ; mirror of XPC

* Transfer PMOS, on while SAE is low
XPT  SO  SAE DL  VDD sg13_lv_pmos w=1.00u l=0.13u  ; DL onto SO (10 fF and wire) with a lag of tens of ps; 1.0u, not 0.6u, keeps SO-SOB over half of DL-DLB with 1 to 2 fF of wire on SO
XPTB SOB SAE DLB VDD sg13_lv_pmos w=1.00u l=0.13u  ; mirror of XPT

* Equaliser of X and XB, on while SAE is low
XPEQ X   SAE    XB  VDD sg13_lv_pmos w=0.40u l=0.13u  ; both sides start the regeneration from one level

* Output tie in precharge
XPRE SO  PRED_N SOB VDD sg13_lv_pmos w=0.30u l=0.13u  ; clears the last read's residue between SO and SOB

* Cross-coupled NMOS
XNC  SO  SOB X  VSS sg13_lv_nmos w=1.50u l=0.30u  ; gate near VDDP at SAE, so it conducts at once and its mismatch reaches the input nearly undivided: 0.45 um2 (about 6 mV)
XNCB SOB SO  XB VSS sg13_lv_nmos w=1.50u l=0.30u  ; mirror of XNC

* Input pair, crossed, and tail
XNI  X  DLB T   VSS sg13_lv_nmos w=3.00u l=0.30u  ; under SO: 0.9 um2 = 6.9x a 1u/0.13u pair, sigma 11/sqrt(6.9) = 4.2 mV; wide for gain over the latch pair
XNIB XB DL  T   VSS sg13_lv_nmos w=3.00u l=0.30u  ; under SOB, mirror of XNI (common-centroid in layout)
XNT  T  SAE VSS VSS sg13_lv_nmos w=3.00u l=0.13u  ; minimum L for speed, as wide as the input pair: SAE to resolved 0.09 ns tt, 0.15 ns ss_cold
.ends mpsa
