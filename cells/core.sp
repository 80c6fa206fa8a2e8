* ==================================================================================================
* core.sp: bit-cell array over its eight sense slices
* ==================================================================================================
* Drawn by layout/core.py: the slices abut the array's lower edge, so the bit lines join with no wire
* between them and no wire load stands here. Slice i serves bit i on columns 2i (A0=0) and 2i+1
* (A0=1), as in cells/sram_periph.sp.

.subckt core WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N WDEN SAE
+ D0 D1 D2 D3 D4 D5 D6 D7 SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SOB0 SOB1 SOB2 SOB3 SOB4 SOB5 SOB6 SOB7
+ VDDP VDD VSS

* Array
XA BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS array16x16

* Sense slices, one a bit
XS0 BL0  BLB0  BL1  BLB1  PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N D0 WDEN SAE SO0 SOB0 VDDP VDD VSS sense_slice
XS1 BL2  BLB2  BL3  BLB3  PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N D1 WDEN SAE SO1 SOB1 VDDP VDD VSS sense_slice
XS2 BL4  BLB4  BL5  BLB5  PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N D2 WDEN SAE SO2 SOB2 VDDP VDD VSS sense_slice
XS3 BL6  BLB6  BL7  BLB7  PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N D3 WDEN SAE SO3 SOB3 VDDP VDD VSS sense_slice
XS4 BL8  BLB8  BL9  BLB9  PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N D4 WDEN SAE SO4 SOB4 VDDP VDD VSS sense_slice
XS5 BL10 BLB10 BL11 BLB11 PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N D5 WDEN SAE SO5 SOB5 VDDP VDD VSS sense_slice
XS6 BL12 BLB12 BL13 BLB13 PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N D6 WDEN SAE SO6 SOB6 VDDP VDD VSS sense_slice
XS7 BL14 BLB14 BL15 BLB15 PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N D7 WDEN SAE SO7 SOB7 VDDP VDD VSS sense_slice
.ends core
