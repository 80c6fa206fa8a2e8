* ==================================================================================================
* bitcell.sp: 6T bit cell under ordinary logic rules
* ==================================================================================================
* Junction areas: the kit subcircuit's, from w and ng (as=0).
* Minimum L on all six: longer L leaked more at ff_hot (doc/design-notes.md, section 2). At 3.1 nA a
* cell, the 256 cells take about 0.8 uA of the array's 1.2 uA power-down share.

.subckt bitcell BL BLB WL VDD VSS

* Storage: Q on the BL side, QB on the BLB side
XPD1 Q  QB VSS VSS sg13_lv_nmos w=0.50u l=0.13u  ; 1.67 x access (>= 1.5): read stability at fs
XPD2 QB Q  VSS VSS sg13_lv_nmos w=0.50u l=0.13u  ; mirror of XPD1
XPU1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; minimum, 0.5 x access (<= 1): writable at sf_cold
XPU2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; mirror of XPU1

* Access
XPG1 BL  WL Q  VSS sg13_lv_nmos w=0.30u l=0.13u  ; sets the read current
XPG2 BLB WL QB VSS sg13_lv_nmos w=0.30u l=0.13u  ; mirror of XPG1
.ends bitcell
