* =====================================================================================================
* mpsa.sp: multi-point sense amplifier of the sense slice
* =====================================================================================================
* After "A Multi-Point Sense Amplifier and High-Speed Bit-Line Scheme for Embedded SRAM".

* -----------------------------------------------------------------------------------------------------
* Which pair splits, which is equalised, and when
* -----------------------------------------------------------------------------------------------------
* SO/SOB split before SAE. While SAE is low the transfer PMOS XPT/XPTB tie DL to SO and DLB to SOB, and
* the cross-coupled PMOS XPC/XPCB have their sources on DL/DLB, so the outputs carry the data-line split
* (with the tail off, no current flows) from the moment the column select joins a bit-line pair.
* X/XB, the nodes under the cross-coupled NMOS, are equalised by XPEQ while SAE is low.
* SAE rising turns XPT/XPTB and XPEQ off and the tail on: the crossed input pair pulls harder on the
* side whose data line is lower, already preloaded lower, and the latch regenerates with no static
* current. The winner stays at its data line through its PMOS; the loser goes to VSS.
* While PRED_N is low the outputs reset to the precharged data lines, and XPRE ties SO to SOB.
* SO follows DL: reading a 1, DLB falls, SOB resolves low and SO stays high.

* -----------------------------------------------------------------------------------------------------
* Offset and sizes
* -----------------------------------------------------------------------------------------------------
* The input pair's Vth mismatch refers straight to the input; the latch devices' is only partly divided
* by the input pair's gain, since the latch NMOS conduct as soon as SAE rises. The preloaded split is a
* DC copy of the data lines and carries no mismatch. Pelgrom estimate: sigma(dVth) = 4 mV um / sqrt(WL).
* The sizes below gave 7.3 mV on 10 seeds where 2u/0.3u inputs with 1u/0.2u latches gave 10.1 mV (tt).
* PMOS bodies on VDD, NMOS bodies on VSS. Junction areas from the kit's subcircuit (as=0).

.subckt mpsa DL DLB SAE PRED_N SO SOB VDD VSS
* cross-coupled PMOS, sources on the data lines
XPC  SO  SOB DL  VDD sg13_lv_pmos w=1.20u l=0.30u  ; latch PMOS: area 0.36 um2 (sigma about 4/sqrt(0.36) = 6.6 mV) since it joins the regeneration early; holds the winner at its data line
XPCB SOB SO  DLB VDD sg13_lv_pmos w=1.20u l=0.30u  ; mirror of XPC
* transfer PMOS, on while SAE is low
XPT  SO  SAE DL  VDD sg13_lv_pmos w=1.00u l=0.13u  ; copies DL onto SO (about 10 fF plus its wiring) with a lag of a few tens of ps; 1.0u, not 0.6u, keeps SO-SOB at least half of DL-DLB with 1 to 2 fF of drawn wire on SO
XPTB SOB SAE DLB VDD sg13_lv_pmos w=1.00u l=0.13u  ; mirror of XPT
* equaliser of the internal nodes, on while SAE is low
XPEQ X SAE XB VDD sg13_lv_pmos w=0.40u l=0.13u      ; ties X to XB before SAE so both sides start the regeneration from the same level
* output tie in precharge
XPRE SO PRED_N SOB VDD sg13_lv_pmos w=0.30u l=0.13u  ; removes any residue of the last read between SO and SOB in precharge
* cross-coupled NMOS between the outputs and the internal nodes
XNC  SO  SOB X  VSS sg13_lv_nmos w=1.50u l=0.30u   ; latch NMOS: its gate sits near VDDP at SAE, so it conducts at once and its mismatch reaches the input nearly undivided; area 0.45 um2 (about 6 mV)
XNCB SOB SO  XB VSS sg13_lv_nmos w=1.50u l=0.30u   ; mirror of XNC
* input pair (crossed) and tail
XNI  X  DLB T VSS sg13_lv_nmos w=3.00u l=0.30u     ; input under SO, gated by DLB: area 0.9 um2 = 6.9x the 1u/0.13u pair, sigma about 11/sqrt(6.9) = 4.2 mV; wide for gain over the latch pair
XNIB XB DL  T VSS sg13_lv_nmos w=3.00u l=0.30u     ; input under SOB, gated by DL; mirror of XNI (common-centroid in layout)
XNT  T  SAE VSS VSS sg13_lv_nmos w=3.00u l=0.13u   ; SAE tail, minimum L for speed: as wide as the input pair, SAE to resolved about 0.09 ns at tt, 0.15 ns at ss_cold
.ends mpsa
