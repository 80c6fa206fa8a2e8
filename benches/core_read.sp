* ==================================================================================================
* core_read.sp: read of the farthest row, extracted core beside array_crit
* ==================================================================================================
* Both netlists hang on the same ideal sources, so neither loads the other: the extracted core, and
* array_crit with its extracted cells under eight extracted slices, as the macro's benches hold them.

.include ../cells/array_crit.sp

* --------------------------------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------------------------------
* VDDP a 40 mV header drop under VDD
.param vdrop=0.04
.param vp={vdd-vdrop}
VDD  VDD  0 {vdd}
VDDP VDDP 0 {vp}
VSS  VSS  0 0

* --------------------------------------------------------------------------------------------------
* Controls
* --------------------------------------------------------------------------------------------------
* The access bench's tt timing at every corner, from CLKP rise (at 1 ns and 11 ns here) to each
* control's 50 % point in its schematic run: selected precharge 0.61 ns, PRED_N 0.63, SEL 0.73, SEL_N
* 0.79, far word line 0.92, SAE 1.35, SEL off 1.55 and 1.64, word line off 1.81, SAE off 5.37,
* precharge back 5.56. Ideal sources with 100 ps edges. Read 1 takes row 15 at A0=1, read 2 at A0=0.
V_PRE0_N PRE0_N 0 PWL(0 0 11.56n 0 11.66n {vp})
V_PRE1_N PRE1_N 0 PWL(0 0 1.56n 0 1.66n {vp} 6.51n {vp} 6.61n 0)
V_PRED_N PRED_N 0 PWL(0 0 1.58n 0 1.68n {vp} 6.51n {vp} 6.61n 0 11.58n 0 11.68n {vp})
V_SEL0   SEL0   0 PWL(0 0 11.68n 0 11.78n {vp} 12.50n {vp} 12.60n 0)
V_SEL0_N SEL0_N 0 PWL(0 {vp} 11.74n {vp} 11.84n 0 12.59n 0 12.69n {vp})
V_SEL1   SEL1   0 PWL(0 0 1.68n 0 1.78n {vp} 2.50n {vp} 2.60n 0)
V_SEL1_N SEL1_N 0 PWL(0 {vp} 1.74n {vp} 1.84n 0 2.59n 0 2.69n {vp})
V_SAE    SAE    0 PWL(0 0 2.30n 0 2.40n {vp} 6.32n {vp} 6.42n 0 12.30n 0 12.40n {vp})
V_WL15   WL15   0 PWL(0 0 1.87n 0 1.97n {vp} 2.76n {vp} 2.86n 0 11.87n 0 11.97n {vp} 12.76n {vp} 12.86n 0)
V_WDEN   WDEN   0 0

* --------------------------------------------------------------------------------------------------
* Extracted core
* --------------------------------------------------------------------------------------------------
* Rows 0 to 14 held low, no write (D at VSS)
XCORE VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WL15
+ PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N WDEN SAE
+ VSS VSS VSS VSS VSS VSS VSS VSS SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SOB0 SOB1 SOB2 SOB3 SOB4 SOB5 SOB6 SOB7
+ VDDP VDD VSS core

* --------------------------------------------------------------------------------------------------
* array_crit under eight slices
* --------------------------------------------------------------------------------------------------
XCRIT CBL0 CBL1 CBL2 CBL3 CBL4 CBL5 CBL6 CBL7 CBL8 CBL9 CBL10 CBL11 CBL12 CBL13 CBL14 CBL15
+ CBLB0 CBLB1 CBLB2 CBLB3 CBLB4 CBLB5 CBLB6 CBLB7 CBLB8 CBLB9 CBLB10 CBLB11 CBLB12 CBLB13 CBLB14 CBLB15
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WL15 VDD VSS array_crit
XC0 CBL0  CBLB0  CBL1  CBLB1  PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N VSS WDEN SAE CSO0 CSOB0 VDDP VDD VSS sense_slice
XC1 CBL2  CBLB2  CBL3  CBLB3  PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N VSS WDEN SAE CSO1 CSOB1 VDDP VDD VSS sense_slice
XC2 CBL4  CBLB4  CBL5  CBLB5  PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N VSS WDEN SAE CSO2 CSOB2 VDDP VDD VSS sense_slice
XC3 CBL6  CBLB6  CBL7  CBLB7  PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N VSS WDEN SAE CSO3 CSOB3 VDDP VDD VSS sense_slice
XC4 CBL8  CBLB8  CBL9  CBLB9  PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N VSS WDEN SAE CSO4 CSOB4 VDDP VDD VSS sense_slice
XC5 CBL10 CBLB10 CBL11 CBLB11 PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N VSS WDEN SAE CSO5 CSOB5 VDDP VDD VSS sense_slice
XC6 CBL12 CBLB12 CBL13 CBLB13 PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N VSS WDEN SAE CSO6 CSOB6 VDDP VDD VSS sense_slice
XC7 CBL14 CBLB14 CBL15 CBLB15 PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N VSS WDEN SAE CSO7 CSOB7 VDDP VDD VSS sense_slice

* --------------------------------------------------------------------------------------------------
* Output loads
* --------------------------------------------------------------------------------------------------
* Each output drives one SR-latch input gate and 1 fF of wire, as in benches/slice_split.sp
.subckt latch_input IN VDDP VSS
XI OUT IN VDDP VSS sg13g2_inv_1
XC IN  VSS cparasitic c=1f
.ends latch_input
XL0  SO0  VDDP VSS latch_input
XL1  SO1  VDDP VSS latch_input
XL2  SO2  VDDP VSS latch_input
XL3  SO3  VDDP VSS latch_input
XL4  SO4  VDDP VSS latch_input
XL5  SO5  VDDP VSS latch_input
XL6  SO6  VDDP VSS latch_input
XL7  SO7  VDDP VSS latch_input
XLB0 SOB0 VDDP VSS latch_input
XLB1 SOB1 VDDP VSS latch_input
XLB2 SOB2 VDDP VSS latch_input
XLB3 SOB3 VDDP VSS latch_input
XLB4 SOB4 VDDP VSS latch_input
XLB5 SOB5 VDDP VSS latch_input
XLB6 SOB6 VDDP VSS latch_input
XLB7 SOB7 VDDP VSS latch_input
XCL0  CSO0  VDDP VSS latch_input
XCL1  CSO1  VDDP VSS latch_input
XCL2  CSO2  VDDP VSS latch_input
XCL3  CSO3  VDDP VSS latch_input
XCL4  CSO4  VDDP VSS latch_input
XCL5  CSO5  VDDP VSS latch_input
XCL6  CSO6  VDDP VSS latch_input
XCL7  CSO7  VDDP VSS latch_input
XCLB0 CSOB0 VDDP VSS latch_input
XCLB1 CSOB1 VDDP VSS latch_input
XCLB2 CSOB2 VDDP VSS latch_input
XCLB3 CSOB3 VDDP VSS latch_input
XCLB4 CSOB4 VDDP VSS latch_input
XCLB5 CSOB5 VDDP VSS latch_input
XCLB6 CSOB6 VDDP VSS latch_input
XCLB7 CSOB7 VDDP VSS latch_input

* --------------------------------------------------------------------------------------------------
* Stored data
* --------------------------------------------------------------------------------------------------
* Row 15 holds 1 on the odd columns (read 1) and 0 on the even ones (read 2); every other cell holds
* 0, as array_crit's lumps do, so that the two netlists read the same data.
.ic v(xcore.xa.xr0c0.q)=0 v(xcore.xa.xr0c0.qb)={vdd} v(xcore.xa.xr0c1.q)=0 v(xcore.xa.xr0c1.qb)={vdd} v(xcore.xa.xr0c2.q)=0 v(xcore.xa.xr0c2.qb)={vdd} v(xcore.xa.xr0c3.q)=0 v(xcore.xa.xr0c3.qb)={vdd}
+ v(xcore.xa.xr0c4.q)=0 v(xcore.xa.xr0c4.qb)={vdd} v(xcore.xa.xr0c5.q)=0 v(xcore.xa.xr0c5.qb)={vdd} v(xcore.xa.xr0c6.q)=0 v(xcore.xa.xr0c6.qb)={vdd} v(xcore.xa.xr0c7.q)=0 v(xcore.xa.xr0c7.qb)={vdd}
+ v(xcore.xa.xr0c8.q)=0 v(xcore.xa.xr0c8.qb)={vdd} v(xcore.xa.xr0c9.q)=0 v(xcore.xa.xr0c9.qb)={vdd} v(xcore.xa.xr0c10.q)=0 v(xcore.xa.xr0c10.qb)={vdd} v(xcore.xa.xr0c11.q)=0 v(xcore.xa.xr0c11.qb)={vdd}
+ v(xcore.xa.xr0c12.q)=0 v(xcore.xa.xr0c12.qb)={vdd} v(xcore.xa.xr0c13.q)=0 v(xcore.xa.xr0c13.qb)={vdd} v(xcore.xa.xr0c14.q)=0 v(xcore.xa.xr0c14.qb)={vdd} v(xcore.xa.xr0c15.q)=0 v(xcore.xa.xr0c15.qb)={vdd}
.ic v(xcore.xa.xr1c0.q)=0 v(xcore.xa.xr1c0.qb)={vdd} v(xcore.xa.xr1c1.q)=0 v(xcore.xa.xr1c1.qb)={vdd} v(xcore.xa.xr1c2.q)=0 v(xcore.xa.xr1c2.qb)={vdd} v(xcore.xa.xr1c3.q)=0 v(xcore.xa.xr1c3.qb)={vdd}
+ v(xcore.xa.xr1c4.q)=0 v(xcore.xa.xr1c4.qb)={vdd} v(xcore.xa.xr1c5.q)=0 v(xcore.xa.xr1c5.qb)={vdd} v(xcore.xa.xr1c6.q)=0 v(xcore.xa.xr1c6.qb)={vdd} v(xcore.xa.xr1c7.q)=0 v(xcore.xa.xr1c7.qb)={vdd}
+ v(xcore.xa.xr1c8.q)=0 v(xcore.xa.xr1c8.qb)={vdd} v(xcore.xa.xr1c9.q)=0 v(xcore.xa.xr1c9.qb)={vdd} v(xcore.xa.xr1c10.q)=0 v(xcore.xa.xr1c10.qb)={vdd} v(xcore.xa.xr1c11.q)=0 v(xcore.xa.xr1c11.qb)={vdd}
+ v(xcore.xa.xr1c12.q)=0 v(xcore.xa.xr1c12.qb)={vdd} v(xcore.xa.xr1c13.q)=0 v(xcore.xa.xr1c13.qb)={vdd} v(xcore.xa.xr1c14.q)=0 v(xcore.xa.xr1c14.qb)={vdd} v(xcore.xa.xr1c15.q)=0 v(xcore.xa.xr1c15.qb)={vdd}
.ic v(xcore.xa.xr2c0.q)=0 v(xcore.xa.xr2c0.qb)={vdd} v(xcore.xa.xr2c1.q)=0 v(xcore.xa.xr2c1.qb)={vdd} v(xcore.xa.xr2c2.q)=0 v(xcore.xa.xr2c2.qb)={vdd} v(xcore.xa.xr2c3.q)=0 v(xcore.xa.xr2c3.qb)={vdd}
+ v(xcore.xa.xr2c4.q)=0 v(xcore.xa.xr2c4.qb)={vdd} v(xcore.xa.xr2c5.q)=0 v(xcore.xa.xr2c5.qb)={vdd} v(xcore.xa.xr2c6.q)=0 v(xcore.xa.xr2c6.qb)={vdd} v(xcore.xa.xr2c7.q)=0 v(xcore.xa.xr2c7.qb)={vdd}
+ v(xcore.xa.xr2c8.q)=0 v(xcore.xa.xr2c8.qb)={vdd} v(xcore.xa.xr2c9.q)=0 v(xcore.xa.xr2c9.qb)={vdd} v(xcore.xa.xr2c10.q)=0 v(xcore.xa.xr2c10.qb)={vdd} v(xcore.xa.xr2c11.q)=0 v(xcore.xa.xr2c11.qb)={vdd}
+ v(xcore.xa.xr2c12.q)=0 v(xcore.xa.xr2c12.qb)={vdd} v(xcore.xa.xr2c13.q)=0 v(xcore.xa.xr2c13.qb)={vdd} v(xcore.xa.xr2c14.q)=0 v(xcore.xa.xr2c14.qb)={vdd} v(xcore.xa.xr2c15.q)=0 v(xcore.xa.xr2c15.qb)={vdd}
.ic v(xcore.xa.xr3c0.q)=0 v(xcore.xa.xr3c0.qb)={vdd} v(xcore.xa.xr3c1.q)=0 v(xcore.xa.xr3c1.qb)={vdd} v(xcore.xa.xr3c2.q)=0 v(xcore.xa.xr3c2.qb)={vdd} v(xcore.xa.xr3c3.q)=0 v(xcore.xa.xr3c3.qb)={vdd}
+ v(xcore.xa.xr3c4.q)=0 v(xcore.xa.xr3c4.qb)={vdd} v(xcore.xa.xr3c5.q)=0 v(xcore.xa.xr3c5.qb)={vdd} v(xcore.xa.xr3c6.q)=0 v(xcore.xa.xr3c6.qb)={vdd} v(xcore.xa.xr3c7.q)=0 v(xcore.xa.xr3c7.qb)={vdd}
+ v(xcore.xa.xr3c8.q)=0 v(xcore.xa.xr3c8.qb)={vdd} v(xcore.xa.xr3c9.q)=0 v(xcore.xa.xr3c9.qb)={vdd} v(xcore.xa.xr3c10.q)=0 v(xcore.xa.xr3c10.qb)={vdd} v(xcore.xa.xr3c11.q)=0 v(xcore.xa.xr3c11.qb)={vdd}
+ v(xcore.xa.xr3c12.q)=0 v(xcore.xa.xr3c12.qb)={vdd} v(xcore.xa.xr3c13.q)=0 v(xcore.xa.xr3c13.qb)={vdd} v(xcore.xa.xr3c14.q)=0 v(xcore.xa.xr3c14.qb)={vdd} v(xcore.xa.xr3c15.q)=0 v(xcore.xa.xr3c15.qb)={vdd}
.ic v(xcore.xa.xr4c0.q)=0 v(xcore.xa.xr4c0.qb)={vdd} v(xcore.xa.xr4c1.q)=0 v(xcore.xa.xr4c1.qb)={vdd} v(xcore.xa.xr4c2.q)=0 v(xcore.xa.xr4c2.qb)={vdd} v(xcore.xa.xr4c3.q)=0 v(xcore.xa.xr4c3.qb)={vdd}
+ v(xcore.xa.xr4c4.q)=0 v(xcore.xa.xr4c4.qb)={vdd} v(xcore.xa.xr4c5.q)=0 v(xcore.xa.xr4c5.qb)={vdd} v(xcore.xa.xr4c6.q)=0 v(xcore.xa.xr4c6.qb)={vdd} v(xcore.xa.xr4c7.q)=0 v(xcore.xa.xr4c7.qb)={vdd}
+ v(xcore.xa.xr4c8.q)=0 v(xcore.xa.xr4c8.qb)={vdd} v(xcore.xa.xr4c9.q)=0 v(xcore.xa.xr4c9.qb)={vdd} v(xcore.xa.xr4c10.q)=0 v(xcore.xa.xr4c10.qb)={vdd} v(xcore.xa.xr4c11.q)=0 v(xcore.xa.xr4c11.qb)={vdd}
+ v(xcore.xa.xr4c12.q)=0 v(xcore.xa.xr4c12.qb)={vdd} v(xcore.xa.xr4c13.q)=0 v(xcore.xa.xr4c13.qb)={vdd} v(xcore.xa.xr4c14.q)=0 v(xcore.xa.xr4c14.qb)={vdd} v(xcore.xa.xr4c15.q)=0 v(xcore.xa.xr4c15.qb)={vdd}
.ic v(xcore.xa.xr5c0.q)=0 v(xcore.xa.xr5c0.qb)={vdd} v(xcore.xa.xr5c1.q)=0 v(xcore.xa.xr5c1.qb)={vdd} v(xcore.xa.xr5c2.q)=0 v(xcore.xa.xr5c2.qb)={vdd} v(xcore.xa.xr5c3.q)=0 v(xcore.xa.xr5c3.qb)={vdd}
+ v(xcore.xa.xr5c4.q)=0 v(xcore.xa.xr5c4.qb)={vdd} v(xcore.xa.xr5c5.q)=0 v(xcore.xa.xr5c5.qb)={vdd} v(xcore.xa.xr5c6.q)=0 v(xcore.xa.xr5c6.qb)={vdd} v(xcore.xa.xr5c7.q)=0 v(xcore.xa.xr5c7.qb)={vdd}
+ v(xcore.xa.xr5c8.q)=0 v(xcore.xa.xr5c8.qb)={vdd} v(xcore.xa.xr5c9.q)=0 v(xcore.xa.xr5c9.qb)={vdd} v(xcore.xa.xr5c10.q)=0 v(xcore.xa.xr5c10.qb)={vdd} v(xcore.xa.xr5c11.q)=0 v(xcore.xa.xr5c11.qb)={vdd}
+ v(xcore.xa.xr5c12.q)=0 v(xcore.xa.xr5c12.qb)={vdd} v(xcore.xa.xr5c13.q)=0 v(xcore.xa.xr5c13.qb)={vdd} v(xcore.xa.xr5c14.q)=0 v(xcore.xa.xr5c14.qb)={vdd} v(xcore.xa.xr5c15.q)=0 v(xcore.xa.xr5c15.qb)={vdd}
.ic v(xcore.xa.xr6c0.q)=0 v(xcore.xa.xr6c0.qb)={vdd} v(xcore.xa.xr6c1.q)=0 v(xcore.xa.xr6c1.qb)={vdd} v(xcore.xa.xr6c2.q)=0 v(xcore.xa.xr6c2.qb)={vdd} v(xcore.xa.xr6c3.q)=0 v(xcore.xa.xr6c3.qb)={vdd}
+ v(xcore.xa.xr6c4.q)=0 v(xcore.xa.xr6c4.qb)={vdd} v(xcore.xa.xr6c5.q)=0 v(xcore.xa.xr6c5.qb)={vdd} v(xcore.xa.xr6c6.q)=0 v(xcore.xa.xr6c6.qb)={vdd} v(xcore.xa.xr6c7.q)=0 v(xcore.xa.xr6c7.qb)={vdd}
+ v(xcore.xa.xr6c8.q)=0 v(xcore.xa.xr6c8.qb)={vdd} v(xcore.xa.xr6c9.q)=0 v(xcore.xa.xr6c9.qb)={vdd} v(xcore.xa.xr6c10.q)=0 v(xcore.xa.xr6c10.qb)={vdd} v(xcore.xa.xr6c11.q)=0 v(xcore.xa.xr6c11.qb)={vdd}
+ v(xcore.xa.xr6c12.q)=0 v(xcore.xa.xr6c12.qb)={vdd} v(xcore.xa.xr6c13.q)=0 v(xcore.xa.xr6c13.qb)={vdd} v(xcore.xa.xr6c14.q)=0 v(xcore.xa.xr6c14.qb)={vdd} v(xcore.xa.xr6c15.q)=0 v(xcore.xa.xr6c15.qb)={vdd}
.ic v(xcore.xa.xr7c0.q)=0 v(xcore.xa.xr7c0.qb)={vdd} v(xcore.xa.xr7c1.q)=0 v(xcore.xa.xr7c1.qb)={vdd} v(xcore.xa.xr7c2.q)=0 v(xcore.xa.xr7c2.qb)={vdd} v(xcore.xa.xr7c3.q)=0 v(xcore.xa.xr7c3.qb)={vdd}
+ v(xcore.xa.xr7c4.q)=0 v(xcore.xa.xr7c4.qb)={vdd} v(xcore.xa.xr7c5.q)=0 v(xcore.xa.xr7c5.qb)={vdd} v(xcore.xa.xr7c6.q)=0 v(xcore.xa.xr7c6.qb)={vdd} v(xcore.xa.xr7c7.q)=0 v(xcore.xa.xr7c7.qb)={vdd}
+ v(xcore.xa.xr7c8.q)=0 v(xcore.xa.xr7c8.qb)={vdd} v(xcore.xa.xr7c9.q)=0 v(xcore.xa.xr7c9.qb)={vdd} v(xcore.xa.xr7c10.q)=0 v(xcore.xa.xr7c10.qb)={vdd} v(xcore.xa.xr7c11.q)=0 v(xcore.xa.xr7c11.qb)={vdd}
+ v(xcore.xa.xr7c12.q)=0 v(xcore.xa.xr7c12.qb)={vdd} v(xcore.xa.xr7c13.q)=0 v(xcore.xa.xr7c13.qb)={vdd} v(xcore.xa.xr7c14.q)=0 v(xcore.xa.xr7c14.qb)={vdd} v(xcore.xa.xr7c15.q)=0 v(xcore.xa.xr7c15.qb)={vdd}
.ic v(xcore.xa.xr8c0.q)=0 v(xcore.xa.xr8c0.qb)={vdd} v(xcore.xa.xr8c1.q)=0 v(xcore.xa.xr8c1.qb)={vdd} v(xcore.xa.xr8c2.q)=0 v(xcore.xa.xr8c2.qb)={vdd} v(xcore.xa.xr8c3.q)=0 v(xcore.xa.xr8c3.qb)={vdd}
+ v(xcore.xa.xr8c4.q)=0 v(xcore.xa.xr8c4.qb)={vdd} v(xcore.xa.xr8c5.q)=0 v(xcore.xa.xr8c5.qb)={vdd} v(xcore.xa.xr8c6.q)=0 v(xcore.xa.xr8c6.qb)={vdd} v(xcore.xa.xr8c7.q)=0 v(xcore.xa.xr8c7.qb)={vdd}
+ v(xcore.xa.xr8c8.q)=0 v(xcore.xa.xr8c8.qb)={vdd} v(xcore.xa.xr8c9.q)=0 v(xcore.xa.xr8c9.qb)={vdd} v(xcore.xa.xr8c10.q)=0 v(xcore.xa.xr8c10.qb)={vdd} v(xcore.xa.xr8c11.q)=0 v(xcore.xa.xr8c11.qb)={vdd}
+ v(xcore.xa.xr8c12.q)=0 v(xcore.xa.xr8c12.qb)={vdd} v(xcore.xa.xr8c13.q)=0 v(xcore.xa.xr8c13.qb)={vdd} v(xcore.xa.xr8c14.q)=0 v(xcore.xa.xr8c14.qb)={vdd} v(xcore.xa.xr8c15.q)=0 v(xcore.xa.xr8c15.qb)={vdd}
.ic v(xcore.xa.xr9c0.q)=0 v(xcore.xa.xr9c0.qb)={vdd} v(xcore.xa.xr9c1.q)=0 v(xcore.xa.xr9c1.qb)={vdd} v(xcore.xa.xr9c2.q)=0 v(xcore.xa.xr9c2.qb)={vdd} v(xcore.xa.xr9c3.q)=0 v(xcore.xa.xr9c3.qb)={vdd}
+ v(xcore.xa.xr9c4.q)=0 v(xcore.xa.xr9c4.qb)={vdd} v(xcore.xa.xr9c5.q)=0 v(xcore.xa.xr9c5.qb)={vdd} v(xcore.xa.xr9c6.q)=0 v(xcore.xa.xr9c6.qb)={vdd} v(xcore.xa.xr9c7.q)=0 v(xcore.xa.xr9c7.qb)={vdd}
+ v(xcore.xa.xr9c8.q)=0 v(xcore.xa.xr9c8.qb)={vdd} v(xcore.xa.xr9c9.q)=0 v(xcore.xa.xr9c9.qb)={vdd} v(xcore.xa.xr9c10.q)=0 v(xcore.xa.xr9c10.qb)={vdd} v(xcore.xa.xr9c11.q)=0 v(xcore.xa.xr9c11.qb)={vdd}
+ v(xcore.xa.xr9c12.q)=0 v(xcore.xa.xr9c12.qb)={vdd} v(xcore.xa.xr9c13.q)=0 v(xcore.xa.xr9c13.qb)={vdd} v(xcore.xa.xr9c14.q)=0 v(xcore.xa.xr9c14.qb)={vdd} v(xcore.xa.xr9c15.q)=0 v(xcore.xa.xr9c15.qb)={vdd}
.ic v(xcore.xa.xr10c0.q)=0 v(xcore.xa.xr10c0.qb)={vdd} v(xcore.xa.xr10c1.q)=0 v(xcore.xa.xr10c1.qb)={vdd} v(xcore.xa.xr10c2.q)=0 v(xcore.xa.xr10c2.qb)={vdd} v(xcore.xa.xr10c3.q)=0 v(xcore.xa.xr10c3.qb)={vdd}
+ v(xcore.xa.xr10c4.q)=0 v(xcore.xa.xr10c4.qb)={vdd} v(xcore.xa.xr10c5.q)=0 v(xcore.xa.xr10c5.qb)={vdd} v(xcore.xa.xr10c6.q)=0 v(xcore.xa.xr10c6.qb)={vdd} v(xcore.xa.xr10c7.q)=0 v(xcore.xa.xr10c7.qb)={vdd}
+ v(xcore.xa.xr10c8.q)=0 v(xcore.xa.xr10c8.qb)={vdd} v(xcore.xa.xr10c9.q)=0 v(xcore.xa.xr10c9.qb)={vdd} v(xcore.xa.xr10c10.q)=0 v(xcore.xa.xr10c10.qb)={vdd} v(xcore.xa.xr10c11.q)=0 v(xcore.xa.xr10c11.qb)={vdd}
+ v(xcore.xa.xr10c12.q)=0 v(xcore.xa.xr10c12.qb)={vdd} v(xcore.xa.xr10c13.q)=0 v(xcore.xa.xr10c13.qb)={vdd} v(xcore.xa.xr10c14.q)=0 v(xcore.xa.xr10c14.qb)={vdd} v(xcore.xa.xr10c15.q)=0 v(xcore.xa.xr10c15.qb)={vdd}
.ic v(xcore.xa.xr11c0.q)=0 v(xcore.xa.xr11c0.qb)={vdd} v(xcore.xa.xr11c1.q)=0 v(xcore.xa.xr11c1.qb)={vdd} v(xcore.xa.xr11c2.q)=0 v(xcore.xa.xr11c2.qb)={vdd} v(xcore.xa.xr11c3.q)=0 v(xcore.xa.xr11c3.qb)={vdd}
+ v(xcore.xa.xr11c4.q)=0 v(xcore.xa.xr11c4.qb)={vdd} v(xcore.xa.xr11c5.q)=0 v(xcore.xa.xr11c5.qb)={vdd} v(xcore.xa.xr11c6.q)=0 v(xcore.xa.xr11c6.qb)={vdd} v(xcore.xa.xr11c7.q)=0 v(xcore.xa.xr11c7.qb)={vdd}
+ v(xcore.xa.xr11c8.q)=0 v(xcore.xa.xr11c8.qb)={vdd} v(xcore.xa.xr11c9.q)=0 v(xcore.xa.xr11c9.qb)={vdd} v(xcore.xa.xr11c10.q)=0 v(xcore.xa.xr11c10.qb)={vdd} v(xcore.xa.xr11c11.q)=0 v(xcore.xa.xr11c11.qb)={vdd}
+ v(xcore.xa.xr11c12.q)=0 v(xcore.xa.xr11c12.qb)={vdd} v(xcore.xa.xr11c13.q)=0 v(xcore.xa.xr11c13.qb)={vdd} v(xcore.xa.xr11c14.q)=0 v(xcore.xa.xr11c14.qb)={vdd} v(xcore.xa.xr11c15.q)=0 v(xcore.xa.xr11c15.qb)={vdd}
.ic v(xcore.xa.xr12c0.q)=0 v(xcore.xa.xr12c0.qb)={vdd} v(xcore.xa.xr12c1.q)=0 v(xcore.xa.xr12c1.qb)={vdd} v(xcore.xa.xr12c2.q)=0 v(xcore.xa.xr12c2.qb)={vdd} v(xcore.xa.xr12c3.q)=0 v(xcore.xa.xr12c3.qb)={vdd}
+ v(xcore.xa.xr12c4.q)=0 v(xcore.xa.xr12c4.qb)={vdd} v(xcore.xa.xr12c5.q)=0 v(xcore.xa.xr12c5.qb)={vdd} v(xcore.xa.xr12c6.q)=0 v(xcore.xa.xr12c6.qb)={vdd} v(xcore.xa.xr12c7.q)=0 v(xcore.xa.xr12c7.qb)={vdd}
+ v(xcore.xa.xr12c8.q)=0 v(xcore.xa.xr12c8.qb)={vdd} v(xcore.xa.xr12c9.q)=0 v(xcore.xa.xr12c9.qb)={vdd} v(xcore.xa.xr12c10.q)=0 v(xcore.xa.xr12c10.qb)={vdd} v(xcore.xa.xr12c11.q)=0 v(xcore.xa.xr12c11.qb)={vdd}
+ v(xcore.xa.xr12c12.q)=0 v(xcore.xa.xr12c12.qb)={vdd} v(xcore.xa.xr12c13.q)=0 v(xcore.xa.xr12c13.qb)={vdd} v(xcore.xa.xr12c14.q)=0 v(xcore.xa.xr12c14.qb)={vdd} v(xcore.xa.xr12c15.q)=0 v(xcore.xa.xr12c15.qb)={vdd}
.ic v(xcore.xa.xr13c0.q)=0 v(xcore.xa.xr13c0.qb)={vdd} v(xcore.xa.xr13c1.q)=0 v(xcore.xa.xr13c1.qb)={vdd} v(xcore.xa.xr13c2.q)=0 v(xcore.xa.xr13c2.qb)={vdd} v(xcore.xa.xr13c3.q)=0 v(xcore.xa.xr13c3.qb)={vdd}
+ v(xcore.xa.xr13c4.q)=0 v(xcore.xa.xr13c4.qb)={vdd} v(xcore.xa.xr13c5.q)=0 v(xcore.xa.xr13c5.qb)={vdd} v(xcore.xa.xr13c6.q)=0 v(xcore.xa.xr13c6.qb)={vdd} v(xcore.xa.xr13c7.q)=0 v(xcore.xa.xr13c7.qb)={vdd}
+ v(xcore.xa.xr13c8.q)=0 v(xcore.xa.xr13c8.qb)={vdd} v(xcore.xa.xr13c9.q)=0 v(xcore.xa.xr13c9.qb)={vdd} v(xcore.xa.xr13c10.q)=0 v(xcore.xa.xr13c10.qb)={vdd} v(xcore.xa.xr13c11.q)=0 v(xcore.xa.xr13c11.qb)={vdd}
+ v(xcore.xa.xr13c12.q)=0 v(xcore.xa.xr13c12.qb)={vdd} v(xcore.xa.xr13c13.q)=0 v(xcore.xa.xr13c13.qb)={vdd} v(xcore.xa.xr13c14.q)=0 v(xcore.xa.xr13c14.qb)={vdd} v(xcore.xa.xr13c15.q)=0 v(xcore.xa.xr13c15.qb)={vdd}
.ic v(xcore.xa.xr14c0.q)=0 v(xcore.xa.xr14c0.qb)={vdd} v(xcore.xa.xr14c1.q)=0 v(xcore.xa.xr14c1.qb)={vdd} v(xcore.xa.xr14c2.q)=0 v(xcore.xa.xr14c2.qb)={vdd} v(xcore.xa.xr14c3.q)=0 v(xcore.xa.xr14c3.qb)={vdd}
+ v(xcore.xa.xr14c4.q)=0 v(xcore.xa.xr14c4.qb)={vdd} v(xcore.xa.xr14c5.q)=0 v(xcore.xa.xr14c5.qb)={vdd} v(xcore.xa.xr14c6.q)=0 v(xcore.xa.xr14c6.qb)={vdd} v(xcore.xa.xr14c7.q)=0 v(xcore.xa.xr14c7.qb)={vdd}
+ v(xcore.xa.xr14c8.q)=0 v(xcore.xa.xr14c8.qb)={vdd} v(xcore.xa.xr14c9.q)=0 v(xcore.xa.xr14c9.qb)={vdd} v(xcore.xa.xr14c10.q)=0 v(xcore.xa.xr14c10.qb)={vdd} v(xcore.xa.xr14c11.q)=0 v(xcore.xa.xr14c11.qb)={vdd}
+ v(xcore.xa.xr14c12.q)=0 v(xcore.xa.xr14c12.qb)={vdd} v(xcore.xa.xr14c13.q)=0 v(xcore.xa.xr14c13.qb)={vdd} v(xcore.xa.xr14c14.q)=0 v(xcore.xa.xr14c14.qb)={vdd} v(xcore.xa.xr14c15.q)=0 v(xcore.xa.xr14c15.qb)={vdd}
.ic v(xcore.xa.xr15c0.q)=0 v(xcore.xa.xr15c0.qb)={vdd} v(xcore.xa.xr15c1.q)={vdd} v(xcore.xa.xr15c1.qb)=0 v(xcore.xa.xr15c2.q)=0 v(xcore.xa.xr15c2.qb)={vdd} v(xcore.xa.xr15c3.q)={vdd} v(xcore.xa.xr15c3.qb)=0
+ v(xcore.xa.xr15c4.q)=0 v(xcore.xa.xr15c4.qb)={vdd} v(xcore.xa.xr15c5.q)={vdd} v(xcore.xa.xr15c5.qb)=0 v(xcore.xa.xr15c6.q)=0 v(xcore.xa.xr15c6.qb)={vdd} v(xcore.xa.xr15c7.q)={vdd} v(xcore.xa.xr15c7.qb)=0
+ v(xcore.xa.xr15c8.q)=0 v(xcore.xa.xr15c8.qb)={vdd} v(xcore.xa.xr15c9.q)={vdd} v(xcore.xa.xr15c9.qb)=0 v(xcore.xa.xr15c10.q)=0 v(xcore.xa.xr15c10.qb)={vdd} v(xcore.xa.xr15c11.q)={vdd} v(xcore.xa.xr15c11.qb)=0
+ v(xcore.xa.xr15c12.q)=0 v(xcore.xa.xr15c12.qb)={vdd} v(xcore.xa.xr15c13.q)={vdd} v(xcore.xa.xr15c13.qb)=0 v(xcore.xa.xr15c14.q)=0 v(xcore.xa.xr15c14.qb)={vdd} v(xcore.xa.xr15c15.q)={vdd} v(xcore.xa.xr15c15.qb)=0
.ic v(xcrit.xr15c0.q)=0 v(xcrit.xr15c0.qb)={vdd} v(xcrit.xr15c1.q)={vdd} v(xcrit.xr15c1.qb)=0 v(xcrit.xr15c2.q)=0 v(xcrit.xr15c2.qb)={vdd} v(xcrit.xr15c3.q)={vdd} v(xcrit.xr15c3.qb)=0
+ v(xcrit.xr15c4.q)=0 v(xcrit.xr15c4.qb)={vdd} v(xcrit.xr15c5.q)={vdd} v(xcrit.xr15c5.qb)=0 v(xcrit.xr15c6.q)=0 v(xcrit.xr15c6.qb)={vdd} v(xcrit.xr15c7.q)={vdd} v(xcrit.xr15c7.qb)=0
+ v(xcrit.xr15c8.q)=0 v(xcrit.xr15c8.qb)={vdd} v(xcrit.xr15c9.q)={vdd} v(xcrit.xr15c9.qb)=0 v(xcrit.xr15c10.q)=0 v(xcrit.xr15c10.qb)={vdd} v(xcrit.xr15c11.q)={vdd} v(xcrit.xr15c11.qb)=0
+ v(xcrit.xr15c12.q)=0 v(xcrit.xr15c12.qb)={vdd} v(xcrit.xr15c13.q)={vdd} v(xcrit.xr15c13.qb)=0 v(xcrit.xr15c14.q)=0 v(xcrit.xr15c14.qb)={vdd} v(xcrit.xr15c15.q)={vdd} v(xcrit.xr15c15.qb)=0
.ic v(xcrit.xr0c15.q)=0 v(xcrit.xr0c15.qb)={vdd} v(xcrit.xr1c15.q)=0 v(xcrit.xr1c15.qb)={vdd} v(xcrit.xr2c15.q)=0 v(xcrit.xr2c15.qb)={vdd} v(xcrit.xr3c15.q)=0 v(xcrit.xr3c15.qb)={vdd}
+ v(xcrit.xr4c15.q)=0 v(xcrit.xr4c15.qb)={vdd} v(xcrit.xr5c15.q)=0 v(xcrit.xr5c15.qb)={vdd} v(xcrit.xr6c15.q)=0 v(xcrit.xr6c15.qb)={vdd} v(xcrit.xr7c15.q)=0 v(xcrit.xr7c15.qb)={vdd}
+ v(xcrit.xr8c15.q)=0 v(xcrit.xr8c15.qb)={vdd} v(xcrit.xr9c15.q)=0 v(xcrit.xr9c15.qb)={vdd} v(xcrit.xr10c15.q)=0 v(xcrit.xr10c15.qb)={vdd} v(xcrit.xr11c15.q)=0 v(xcrit.xr11c15.qb)={vdd}
+ v(xcrit.xr12c15.q)=0 v(xcrit.xr12c15.qb)={vdd} v(xcrit.xr13c15.q)=0 v(xcrit.xr13c15.qb)={vdd} v(xcrit.xr14c15.q)=0 v(xcrit.xr14c15.qb)={vdd}

* --------------------------------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------------------------------
.save v(VDDP) v(SAE)
.save v(xcore.xs0.dl) v(xcore.xs0.dlb) v(xcore.xs1.dl) v(xcore.xs1.dlb) v(xcore.xs2.dl) v(xcore.xs2.dlb)
.save v(xcore.xs3.dl) v(xcore.xs3.dlb) v(xcore.xs4.dl) v(xcore.xs4.dlb) v(xcore.xs5.dl) v(xcore.xs5.dlb)
.save v(xcore.xs6.dl) v(xcore.xs6.dlb) v(xcore.xs7.dl) v(xcore.xs7.dlb)
.save v(xc0.dl) v(xc0.dlb) v(xc1.dl) v(xc1.dlb) v(xc2.dl) v(xc2.dlb) v(xc3.dl) v(xc3.dlb)
.save v(xc4.dl) v(xc4.dlb) v(xc5.dl) v(xc5.dlb) v(xc6.dl) v(xc6.dlb) v(xc7.dl) v(xc7.dlb)

.control
set num_threads=1
tran 50p 12.6n

* Split times: SAE's 50 % point less 30 ps, as the access bench takes the data lines' split
let vhalf = 0.5*v(VDDP)[0]
meas tran tsae1 when v(SAE)=$&vhalf rise=1
meas tran tsae2 when v(SAE)=$&vhalf rise=2
let t1 = tsae1 - 30e-12
let t2 = tsae2 - 30e-12

* Data-line splits
let dcore0 = v(xcore.xs0.dl) - v(xcore.xs0.dlb)
let dcore1 = v(xcore.xs1.dl) - v(xcore.xs1.dlb)
let dcore2 = v(xcore.xs2.dl) - v(xcore.xs2.dlb)
let dcore3 = v(xcore.xs3.dl) - v(xcore.xs3.dlb)
let dcore4 = v(xcore.xs4.dl) - v(xcore.xs4.dlb)
let dcore5 = v(xcore.xs5.dl) - v(xcore.xs5.dlb)
let dcore6 = v(xcore.xs6.dl) - v(xcore.xs6.dlb)
let dcore7 = v(xcore.xs7.dl) - v(xcore.xs7.dlb)
let dcrit0 = v(xc0.dl) - v(xc0.dlb)
let dcrit1 = v(xc1.dl) - v(xc1.dlb)
let dcrit2 = v(xc2.dl) - v(xc2.dlb)
let dcrit3 = v(xc3.dl) - v(xc3.dlb)
let dcrit4 = v(xc4.dl) - v(xc4.dlb)
let dcrit5 = v(xc5.dl) - v(xc5.dlb)
let dcrit6 = v(xc6.dl) - v(xc6.dlb)
let dcrit7 = v(xc7.dl) - v(xc7.dlb)

* Worst bit of each netlist, signed by the expected data: read 1 expects 1, read 2 expects 0
let core_min = 1e3
let crit_min = 1e3
foreach bit 0 1 2 3 4 5 6 7
  meas tran core1_$bit find dcore$bit at=$&t1
  meas tran core2_$bit find dcore$bit at=$&t2
  meas tran crit1_$bit find dcrit$bit at=$&t1
  meas tran crit2_$bit find dcrit$bit at=$&t2
  let core_one  = core1_$bit*1e3
  let core_zero = -1*core2_$bit*1e3
  let crit_one  = crit1_$bit*1e3
  let crit_zero = -1*crit2_$bit*1e3
  echo "bit $bit: core $&core_one mV (1), $&core_zero mV (0); array_crit $&crit_one mV (1), $&crit_zero mV (0)"
  if core_one lt core_min
    let core_min = core_one
  end
  if core_zero lt core_min
    let core_min = core_zero
  end
  if crit_one lt crit_min
    let crit_min = crit_one
  end
  if crit_zero lt crit_min
    let crit_min = crit_zero
  end
end

* Figures
let diff = core_min - crit_min
echo "core_split_mv = $&core_min"
echo "crit_split_mv = $&crit_min"
echo "split_diff_mv = $&diff"
.endc
.end
