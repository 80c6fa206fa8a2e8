* 6T SRAM bit cell, sg13_lv, drawn under ordinary logic rules (no SRAM rule waivers).
* Ports: BL BLB WL VDD VSS.  Storage nodes: Q (on BL side), QB (on BLB side).
* Junction areas: none given; the kit's sg13_lv subcircuit computes as/ad/ps/pd from w and ng (as=0).
* Ratios: pull-down/access = 0.50/0.30 = 1.67 (>= 1.5, read stability at fs);
*         pull-up/access   = 0.15/0.30 = 0.5  (<= 1, writability at sf_cold).
* Minimum L on all six: at ff_hot, 1.32 V, 105 C the cell leaks about 3.1 nA (longer L leaked more
* in the kit's model: 5.1 nA at 0.18 um, 9.2 nA at 0.26 um), so 256 cells take about 0.8 uA of the
* 1.2 uA array share of the power-down budget.
.subckt bitcell BL BLB WL VDD VSS
XPD1 Q  QB VSS VSS sg13_lv_nmos w=0.50u l=0.13u  ; pull-down: 1.67 x access for read stability
XPD2 QB Q  VSS VSS sg13_lv_nmos w=0.50u l=0.13u  ; pull-down, mirror of XPD1
XPU1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; pull-up: minimum width, weak so the access NMOS can write
XPU2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; pull-up, mirror of XPU1
XPG1 BL  WL Q  VSS sg13_lv_nmos w=0.30u l=0.13u  ; access: sets the read current
XPG2 BLB WL QB VSS sg13_lv_nmos w=0.30u l=0.13u  ; access, mirror of XPG1
.ends bitcell
