* ==================================================================================================
* sense_slice.sp: one bit's columns, data lines, write driver, MPSA
* ==================================================================================================
* Drawn by layout/sense_slice.py: the benches simulate its extraction, so no wire load stands here.
* Junction areas: the kit subcircuit's (as=0), in every sub-cell.

.subckt sense_slice BL0 BLB0 BL1 BLB1 PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N D WDEN SAE SO SOB VDDP VDD VSS
XP0 BL0 BLB0 PRE0_N VDDP precharge              ; column 0 (A0=0), clamp while unselected
XP1 BL1 BLB1 PRE1_N VDDP precharge              ; column 1 (A0=1), clamp while unselected
XS0 BL0 BLB0 DL DLB SEL0 SEL0_N VDD VSS colsel  ; column 0 select
XS1 BL1 BLB1 DL DLB SEL1 SEL1_N VDD VSS colsel  ; column 1 select
XPD DL DLB PRED_N VDDP precharge                ; data-line precharge (design review R2)
XWD D WDEN DL DLB VDDP VSS wdrv                 ; write driver
XSA DL DLB SAE PRED_N SO SOB VDD VSS mpsa       ; multi-point sense amplifier
.ends sense_slice
