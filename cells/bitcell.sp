* ==================================================================================================
* bitcell.sp: 6T bit cell under ordinary logic rules
* ==================================================================================================
* Junction areas: the kit subcircuit's, from w and ng (as=0).
* The pull-up's longer L buys the write margin: at minimum L the cell flipped only below 185 mV on BL
* at sf_cold (0.17 VDD, WL 60 mV low). Longer L leaked less on the pull-up alone; the five other
* devices stay at minimum L, where they leak least (doc/design-notes.md, section 2).

.subckt bitcell BL BLB WL VDD VSS

* Storage: Q on the BL side, QB on the BLB side
XPD1 Q  QB VSS VSS sg13_lv_nmos w=0.60u l=0.13u  ; 2.0 x access: read SNM at fs and ff, 1.08 V, hot
XPD2 QB Q  VSS VSS sg13_lv_nmos w=0.60u l=0.13u  ; mirror of XPD1
XPU1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.25u  ; minimum W, long L: writable at sf_cold
XPU2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.25u  ; mirror of XPU1

* Access
XPG1 BL  WL Q  VSS sg13_lv_nmos w=0.30u l=0.13u  ; sets the read current
XPG2 BLB WL QB VSS sg13_lv_nmos w=0.30u l=0.13u  ; mirror of XPG1
.ends bitcell
