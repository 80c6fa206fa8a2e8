* Multi-point sense amplifier (MPSA), after "A Multi-Point Sense Amplifier and High-Speed Bit-Line
* Scheme for Embedded SRAM". Ports: DL DLB SAE PRED_N SO SOB VDD VSS.
* SO follows DL (true side), SOB follows DLB. Reading a 1: DLB falls, SOB resolves low, SO stays high.
*
* Which pair splits, which is equalised, and when:
* - SO/SOB SPLIT BEFORE SAE. While SAE is low the transfer PMOS XPT/XPTB connect DL->SO and
*   DLB->SOB, and the cross-coupled PMOS XPC/XPCB have their SOURCES on DL/DLB and drains on
*   SO/SOB, so the outputs carry the data-line split (no current flows: the tail is off) from the
*   moment the column select connects a bit-line pair, well before SAE.
* - X/XB (the separate internal nodes under the cross-coupled NMOS, above the input pair) are
*   EQUALISED by XPEQ while SAE is low; SAE rising turns XPEQ off together with the transfer PMOS.
* - When SAE rises the tail XNT pulls the input pair's common source down; the input pair (crossed:
*   the device under SO is gated by DLB, the one under SOB by DL) pulls harder on the side whose
*   data line is lower, which is the side already preloaded lower, and the latch
*   (XPC/XPCB over XNC/XNCB) regenerates to full swing with no static current: the winning output
*   stays at its data line through its cross-coupled PMOS, the losing one goes to VSS.
* - Reset: while PRED_N is low (precharge, SAE low) the data lines are precharged to VDDP and the
*   outputs RESET TO THE DATA LINES through the transfer PMOS; XPRE additionally ties SO to SOB.
*   Nothing gated by PRED_N alone holds SO/SOB together after PRED_N rises (XPRE turns off).
* PMOS bodies to VDD, NMOS bodies to VSS.
* Junction areas: none given; the kit's sg13_lv subcircuit fills as/ad/ps/pd from w and ng (as=0).
* Offset: the input pair (its Vth mismatch refers straight to the input) and the latch devices set it; their
* mismatch is only partly divided by the input pair's gain (the latch NMOS conduct as soon as SAE rises);
* the preloaded output split is mismatch-free (a DC copy of the data lines). Pelgrom estimate used:
* sigma(dVth) = 4 mV um / sqrt(W L) (11 mV for 1u/0.13u, the contract's figure). Sizes were set for the
* 8 mV design sigma: 2u/0.3u input pair with 1u/0.2u latches gave 9.5 mV over 40 seeds (tt); the
* sizes below gave 7.3 mV on the first 10 of those seeds where the old ones gave 10.1 mV.
.subckt mpsa DL DLB SAE PRED_N SO SOB VDD VSS
* cross-coupled PMOS, sources on the data lines
XPC  SO  SOB DL  VDD sg13_lv_pmos w=1.20u l=0.30u  ; latch PMOS: area 0.36 um2 (sigma about 4/sqrt(0.36) = 6.6 mV) since it joins the regeneration early; holds the winner at its data line
XPCB SOB SO  DLB VDD sg13_lv_pmos w=1.20u l=0.30u  ; mirror of XPC
* transfer PMOS, on while SAE is low
XPT  SO  SAE DL  VDD sg13_lv_pmos w=0.60u l=0.13u  ; copies DL onto SO (about 10 fF) with a lag of a few tens of ps while the bit line slews at up to 2 V/ns (tt); off after SAE
XPTB SOB SAE DLB VDD sg13_lv_pmos w=0.60u l=0.13u  ; mirror of XPT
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
