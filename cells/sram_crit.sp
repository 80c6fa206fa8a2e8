* ==================================================================================================
* sram_crit.sp: the macro's critical row and column
* ==================================================================================================
* The whole periphery, all eight slices and outputs, beside array_crit, whose row 15 and column 15 are
* real cells and the rest loads (architecture, Blocks).

.include sram_periph.sp
.include array_crit.sp

.subckt sram_crit CLK CE WE A4 A3 A2 A1 A0 D7 D6 D5 D4 D3 D2 D1 D0 PD WLOFF Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VDD VSS
XP CLK CE WE A4 A3 A2 A1 A0 D7 D6 D5 D4 D3 D2 D1 D0 PD WLOFF Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS sram_periph
XARR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS array_crit
.ends sram_crit
