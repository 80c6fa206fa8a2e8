* ==================================================================================================
* decoder_clamp.sp: word-line clamps in power-down and wake
* ==================================================================================================

* --------------------------------------------------------------------------------------------------
* Cells and supplies
* --------------------------------------------------------------------------------------------------
.include $ROOT/cells/array16x16.sp

VDD VDD 0 {vdd}
* VDDP: wake ramp 0.5-2.5 ns to 60 mV under VDD, collapse to 0 V at 7.0-7.3 ns
VDDP VDDP 0 PWL(0 0 0.5n 0 2.5n {vdd-0.06} 7.0n {vdd-0.06} 7.3n 0)
VSS VSS 0 0

* --------------------------------------------------------------------------------------------------
* Stimulus
* --------------------------------------------------------------------------------------------------
* Kit buffers, from PWL sources with 100 ps edges: A4..A1 = 1111 (row 15) and WLEN on VDDP, WLOFF on VDD.
* Wake with WLOFF=1 and WLEN=0; WLOFF falls at 4 ns, WLEN rises at 5 ns. Power-down in the wrong order, a
* sequencer slip: at 7 ns WLOFF rises with WL15 and WLEN still high, and VDDP collapses.
VA   ASRC 0 {vdd}
VEN  ENS  0 PWL(0 0 4.9n 0 5.0n {vdd})
VOFF OFFS 0 PWL(0 {vdd} 3.9n {vdd} 4.0n 0 6.9n 0 7.0n {vdd})
XBA4  A4R   ASRC VDDP VSS sg13g2_buf_2
XBA3  A3R   ASRC VDDP VSS sg13g2_buf_2
XBA2  A2R   ASRC VDDP VSS sg13g2_buf_2
XBA1  A1R   ASRC VDDP VSS sg13g2_buf_2
XBEN  WLEN  ENS  VDDP VSS sg13g2_buf_4
XBOFF WLOFF OFFS VDD  VSS sg13g2_buf_2

* --------------------------------------------------------------------------------------------------
* Decoder and array
* --------------------------------------------------------------------------------------------------
XDEC A4R A3R A2R A1R WLEN WLOFF WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VDD VSS decoder
XARR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS array16x16
* Bit lines held at the supply, as if precharged (the precharge is the sense slice's)
VBL0   BL0   0 {vdd}
VBL1   BL1   0 {vdd}
VBL2   BL2   0 {vdd}
VBL3   BL3   0 {vdd}
VBL4   BL4   0 {vdd}
VBL5   BL5   0 {vdd}
VBL6   BL6   0 {vdd}
VBL7   BL7   0 {vdd}
VBL8   BL8   0 {vdd}
VBL9   BL9   0 {vdd}
VBL10  BL10  0 {vdd}
VBL11  BL11  0 {vdd}
VBL12  BL12  0 {vdd}
VBL13  BL13  0 {vdd}
VBL14  BL14  0 {vdd}
VBL15  BL15  0 {vdd}
VBLB0  BLB0  0 {vdd}
VBLB1  BLB1  0 {vdd}
VBLB2  BLB2  0 {vdd}
VBLB3  BLB3  0 {vdd}
VBLB4  BLB4  0 {vdd}
VBLB5  BLB5  0 {vdd}
VBLB6  BLB6  0 {vdd}
VBLB7  BLB7  0 {vdd}
VBLB8  BLB8  0 {vdd}
VBLB9  BLB9  0 {vdd}
VBLB10 BLB10 0 {vdd}
VBLB11 BLB11 0 {vdd}
VBLB12 BLB12 0 {vdd}
VBLB13 BLB13 0 {vdd}
VBLB14 BLB14 0 {vdd}
VBLB15 BLB15 0 {vdd}

* --------------------------------------------------------------------------------------------------
* Initial state
* --------------------------------------------------------------------------------------------------
* Checkerboard, cell r,c stores (r+c) mod 2, set in the operating point: without it the cells sit at
* their metastable point, draw crowbar current and crawl at ss_cold.
.ic v(xarr.xr0c0.q)=0 v(xarr.xr0c0.qb)={vdd}
+ v(xarr.xr0c1.q)={vdd} v(xarr.xr0c1.qb)=0
+ v(xarr.xr0c2.q)=0 v(xarr.xr0c2.qb)={vdd}
+ v(xarr.xr0c3.q)={vdd} v(xarr.xr0c3.qb)=0
+ v(xarr.xr0c4.q)=0 v(xarr.xr0c4.qb)={vdd}
+ v(xarr.xr0c5.q)={vdd} v(xarr.xr0c5.qb)=0
+ v(xarr.xr0c6.q)=0 v(xarr.xr0c6.qb)={vdd}
+ v(xarr.xr0c7.q)={vdd} v(xarr.xr0c7.qb)=0
+ v(xarr.xr0c8.q)=0 v(xarr.xr0c8.qb)={vdd}
+ v(xarr.xr0c9.q)={vdd} v(xarr.xr0c9.qb)=0
+ v(xarr.xr0c10.q)=0 v(xarr.xr0c10.qb)={vdd}
+ v(xarr.xr0c11.q)={vdd} v(xarr.xr0c11.qb)=0
+ v(xarr.xr0c12.q)=0 v(xarr.xr0c12.qb)={vdd}
+ v(xarr.xr0c13.q)={vdd} v(xarr.xr0c13.qb)=0
+ v(xarr.xr0c14.q)=0 v(xarr.xr0c14.qb)={vdd}
+ v(xarr.xr0c15.q)={vdd} v(xarr.xr0c15.qb)=0
.ic v(xarr.xr1c0.q)={vdd} v(xarr.xr1c0.qb)=0
+ v(xarr.xr1c1.q)=0 v(xarr.xr1c1.qb)={vdd}
+ v(xarr.xr1c2.q)={vdd} v(xarr.xr1c2.qb)=0
+ v(xarr.xr1c3.q)=0 v(xarr.xr1c3.qb)={vdd}
+ v(xarr.xr1c4.q)={vdd} v(xarr.xr1c4.qb)=0
+ v(xarr.xr1c5.q)=0 v(xarr.xr1c5.qb)={vdd}
+ v(xarr.xr1c6.q)={vdd} v(xarr.xr1c6.qb)=0
+ v(xarr.xr1c7.q)=0 v(xarr.xr1c7.qb)={vdd}
+ v(xarr.xr1c8.q)={vdd} v(xarr.xr1c8.qb)=0
+ v(xarr.xr1c9.q)=0 v(xarr.xr1c9.qb)={vdd}
+ v(xarr.xr1c10.q)={vdd} v(xarr.xr1c10.qb)=0
+ v(xarr.xr1c11.q)=0 v(xarr.xr1c11.qb)={vdd}
+ v(xarr.xr1c12.q)={vdd} v(xarr.xr1c12.qb)=0
+ v(xarr.xr1c13.q)=0 v(xarr.xr1c13.qb)={vdd}
+ v(xarr.xr1c14.q)={vdd} v(xarr.xr1c14.qb)=0
+ v(xarr.xr1c15.q)=0 v(xarr.xr1c15.qb)={vdd}
.ic v(xarr.xr2c0.q)=0 v(xarr.xr2c0.qb)={vdd}
+ v(xarr.xr2c1.q)={vdd} v(xarr.xr2c1.qb)=0
+ v(xarr.xr2c2.q)=0 v(xarr.xr2c2.qb)={vdd}
+ v(xarr.xr2c3.q)={vdd} v(xarr.xr2c3.qb)=0
+ v(xarr.xr2c4.q)=0 v(xarr.xr2c4.qb)={vdd}
+ v(xarr.xr2c5.q)={vdd} v(xarr.xr2c5.qb)=0
+ v(xarr.xr2c6.q)=0 v(xarr.xr2c6.qb)={vdd}
+ v(xarr.xr2c7.q)={vdd} v(xarr.xr2c7.qb)=0
+ v(xarr.xr2c8.q)=0 v(xarr.xr2c8.qb)={vdd}
+ v(xarr.xr2c9.q)={vdd} v(xarr.xr2c9.qb)=0
+ v(xarr.xr2c10.q)=0 v(xarr.xr2c10.qb)={vdd}
+ v(xarr.xr2c11.q)={vdd} v(xarr.xr2c11.qb)=0
+ v(xarr.xr2c12.q)=0 v(xarr.xr2c12.qb)={vdd}
+ v(xarr.xr2c13.q)={vdd} v(xarr.xr2c13.qb)=0
+ v(xarr.xr2c14.q)=0 v(xarr.xr2c14.qb)={vdd}
+ v(xarr.xr2c15.q)={vdd} v(xarr.xr2c15.qb)=0
.ic v(xarr.xr3c0.q)={vdd} v(xarr.xr3c0.qb)=0
+ v(xarr.xr3c1.q)=0 v(xarr.xr3c1.qb)={vdd}
+ v(xarr.xr3c2.q)={vdd} v(xarr.xr3c2.qb)=0
+ v(xarr.xr3c3.q)=0 v(xarr.xr3c3.qb)={vdd}
+ v(xarr.xr3c4.q)={vdd} v(xarr.xr3c4.qb)=0
+ v(xarr.xr3c5.q)=0 v(xarr.xr3c5.qb)={vdd}
+ v(xarr.xr3c6.q)={vdd} v(xarr.xr3c6.qb)=0
+ v(xarr.xr3c7.q)=0 v(xarr.xr3c7.qb)={vdd}
+ v(xarr.xr3c8.q)={vdd} v(xarr.xr3c8.qb)=0
+ v(xarr.xr3c9.q)=0 v(xarr.xr3c9.qb)={vdd}
+ v(xarr.xr3c10.q)={vdd} v(xarr.xr3c10.qb)=0
+ v(xarr.xr3c11.q)=0 v(xarr.xr3c11.qb)={vdd}
+ v(xarr.xr3c12.q)={vdd} v(xarr.xr3c12.qb)=0
+ v(xarr.xr3c13.q)=0 v(xarr.xr3c13.qb)={vdd}
+ v(xarr.xr3c14.q)={vdd} v(xarr.xr3c14.qb)=0
+ v(xarr.xr3c15.q)=0 v(xarr.xr3c15.qb)={vdd}
.ic v(xarr.xr4c0.q)=0 v(xarr.xr4c0.qb)={vdd}
+ v(xarr.xr4c1.q)={vdd} v(xarr.xr4c1.qb)=0
+ v(xarr.xr4c2.q)=0 v(xarr.xr4c2.qb)={vdd}
+ v(xarr.xr4c3.q)={vdd} v(xarr.xr4c3.qb)=0
+ v(xarr.xr4c4.q)=0 v(xarr.xr4c4.qb)={vdd}
+ v(xarr.xr4c5.q)={vdd} v(xarr.xr4c5.qb)=0
+ v(xarr.xr4c6.q)=0 v(xarr.xr4c6.qb)={vdd}
+ v(xarr.xr4c7.q)={vdd} v(xarr.xr4c7.qb)=0
+ v(xarr.xr4c8.q)=0 v(xarr.xr4c8.qb)={vdd}
+ v(xarr.xr4c9.q)={vdd} v(xarr.xr4c9.qb)=0
+ v(xarr.xr4c10.q)=0 v(xarr.xr4c10.qb)={vdd}
+ v(xarr.xr4c11.q)={vdd} v(xarr.xr4c11.qb)=0
+ v(xarr.xr4c12.q)=0 v(xarr.xr4c12.qb)={vdd}
+ v(xarr.xr4c13.q)={vdd} v(xarr.xr4c13.qb)=0
+ v(xarr.xr4c14.q)=0 v(xarr.xr4c14.qb)={vdd}
+ v(xarr.xr4c15.q)={vdd} v(xarr.xr4c15.qb)=0
.ic v(xarr.xr5c0.q)={vdd} v(xarr.xr5c0.qb)=0
+ v(xarr.xr5c1.q)=0 v(xarr.xr5c1.qb)={vdd}
+ v(xarr.xr5c2.q)={vdd} v(xarr.xr5c2.qb)=0
+ v(xarr.xr5c3.q)=0 v(xarr.xr5c3.qb)={vdd}
+ v(xarr.xr5c4.q)={vdd} v(xarr.xr5c4.qb)=0
+ v(xarr.xr5c5.q)=0 v(xarr.xr5c5.qb)={vdd}
+ v(xarr.xr5c6.q)={vdd} v(xarr.xr5c6.qb)=0
+ v(xarr.xr5c7.q)=0 v(xarr.xr5c7.qb)={vdd}
+ v(xarr.xr5c8.q)={vdd} v(xarr.xr5c8.qb)=0
+ v(xarr.xr5c9.q)=0 v(xarr.xr5c9.qb)={vdd}
+ v(xarr.xr5c10.q)={vdd} v(xarr.xr5c10.qb)=0
+ v(xarr.xr5c11.q)=0 v(xarr.xr5c11.qb)={vdd}
+ v(xarr.xr5c12.q)={vdd} v(xarr.xr5c12.qb)=0
+ v(xarr.xr5c13.q)=0 v(xarr.xr5c13.qb)={vdd}
+ v(xarr.xr5c14.q)={vdd} v(xarr.xr5c14.qb)=0
+ v(xarr.xr5c15.q)=0 v(xarr.xr5c15.qb)={vdd}
.ic v(xarr.xr6c0.q)=0 v(xarr.xr6c0.qb)={vdd}
+ v(xarr.xr6c1.q)={vdd} v(xarr.xr6c1.qb)=0
+ v(xarr.xr6c2.q)=0 v(xarr.xr6c2.qb)={vdd}
+ v(xarr.xr6c3.q)={vdd} v(xarr.xr6c3.qb)=0
+ v(xarr.xr6c4.q)=0 v(xarr.xr6c4.qb)={vdd}
+ v(xarr.xr6c5.q)={vdd} v(xarr.xr6c5.qb)=0
+ v(xarr.xr6c6.q)=0 v(xarr.xr6c6.qb)={vdd}
+ v(xarr.xr6c7.q)={vdd} v(xarr.xr6c7.qb)=0
+ v(xarr.xr6c8.q)=0 v(xarr.xr6c8.qb)={vdd}
+ v(xarr.xr6c9.q)={vdd} v(xarr.xr6c9.qb)=0
+ v(xarr.xr6c10.q)=0 v(xarr.xr6c10.qb)={vdd}
+ v(xarr.xr6c11.q)={vdd} v(xarr.xr6c11.qb)=0
+ v(xarr.xr6c12.q)=0 v(xarr.xr6c12.qb)={vdd}
+ v(xarr.xr6c13.q)={vdd} v(xarr.xr6c13.qb)=0
+ v(xarr.xr6c14.q)=0 v(xarr.xr6c14.qb)={vdd}
+ v(xarr.xr6c15.q)={vdd} v(xarr.xr6c15.qb)=0
.ic v(xarr.xr7c0.q)={vdd} v(xarr.xr7c0.qb)=0
+ v(xarr.xr7c1.q)=0 v(xarr.xr7c1.qb)={vdd}
+ v(xarr.xr7c2.q)={vdd} v(xarr.xr7c2.qb)=0
+ v(xarr.xr7c3.q)=0 v(xarr.xr7c3.qb)={vdd}
+ v(xarr.xr7c4.q)={vdd} v(xarr.xr7c4.qb)=0
+ v(xarr.xr7c5.q)=0 v(xarr.xr7c5.qb)={vdd}
+ v(xarr.xr7c6.q)={vdd} v(xarr.xr7c6.qb)=0
+ v(xarr.xr7c7.q)=0 v(xarr.xr7c7.qb)={vdd}
+ v(xarr.xr7c8.q)={vdd} v(xarr.xr7c8.qb)=0
+ v(xarr.xr7c9.q)=0 v(xarr.xr7c9.qb)={vdd}
+ v(xarr.xr7c10.q)={vdd} v(xarr.xr7c10.qb)=0
+ v(xarr.xr7c11.q)=0 v(xarr.xr7c11.qb)={vdd}
+ v(xarr.xr7c12.q)={vdd} v(xarr.xr7c12.qb)=0
+ v(xarr.xr7c13.q)=0 v(xarr.xr7c13.qb)={vdd}
+ v(xarr.xr7c14.q)={vdd} v(xarr.xr7c14.qb)=0
+ v(xarr.xr7c15.q)=0 v(xarr.xr7c15.qb)={vdd}
.ic v(xarr.xr8c0.q)=0 v(xarr.xr8c0.qb)={vdd}
+ v(xarr.xr8c1.q)={vdd} v(xarr.xr8c1.qb)=0
+ v(xarr.xr8c2.q)=0 v(xarr.xr8c2.qb)={vdd}
+ v(xarr.xr8c3.q)={vdd} v(xarr.xr8c3.qb)=0
+ v(xarr.xr8c4.q)=0 v(xarr.xr8c4.qb)={vdd}
+ v(xarr.xr8c5.q)={vdd} v(xarr.xr8c5.qb)=0
+ v(xarr.xr8c6.q)=0 v(xarr.xr8c6.qb)={vdd}
+ v(xarr.xr8c7.q)={vdd} v(xarr.xr8c7.qb)=0
+ v(xarr.xr8c8.q)=0 v(xarr.xr8c8.qb)={vdd}
+ v(xarr.xr8c9.q)={vdd} v(xarr.xr8c9.qb)=0
+ v(xarr.xr8c10.q)=0 v(xarr.xr8c10.qb)={vdd}
+ v(xarr.xr8c11.q)={vdd} v(xarr.xr8c11.qb)=0
+ v(xarr.xr8c12.q)=0 v(xarr.xr8c12.qb)={vdd}
+ v(xarr.xr8c13.q)={vdd} v(xarr.xr8c13.qb)=0
+ v(xarr.xr8c14.q)=0 v(xarr.xr8c14.qb)={vdd}
+ v(xarr.xr8c15.q)={vdd} v(xarr.xr8c15.qb)=0
.ic v(xarr.xr9c0.q)={vdd} v(xarr.xr9c0.qb)=0
+ v(xarr.xr9c1.q)=0 v(xarr.xr9c1.qb)={vdd}
+ v(xarr.xr9c2.q)={vdd} v(xarr.xr9c2.qb)=0
+ v(xarr.xr9c3.q)=0 v(xarr.xr9c3.qb)={vdd}
+ v(xarr.xr9c4.q)={vdd} v(xarr.xr9c4.qb)=0
+ v(xarr.xr9c5.q)=0 v(xarr.xr9c5.qb)={vdd}
+ v(xarr.xr9c6.q)={vdd} v(xarr.xr9c6.qb)=0
+ v(xarr.xr9c7.q)=0 v(xarr.xr9c7.qb)={vdd}
+ v(xarr.xr9c8.q)={vdd} v(xarr.xr9c8.qb)=0
+ v(xarr.xr9c9.q)=0 v(xarr.xr9c9.qb)={vdd}
+ v(xarr.xr9c10.q)={vdd} v(xarr.xr9c10.qb)=0
+ v(xarr.xr9c11.q)=0 v(xarr.xr9c11.qb)={vdd}
+ v(xarr.xr9c12.q)={vdd} v(xarr.xr9c12.qb)=0
+ v(xarr.xr9c13.q)=0 v(xarr.xr9c13.qb)={vdd}
+ v(xarr.xr9c14.q)={vdd} v(xarr.xr9c14.qb)=0
+ v(xarr.xr9c15.q)=0 v(xarr.xr9c15.qb)={vdd}
.ic v(xarr.xr10c0.q)=0 v(xarr.xr10c0.qb)={vdd}
+ v(xarr.xr10c1.q)={vdd} v(xarr.xr10c1.qb)=0
+ v(xarr.xr10c2.q)=0 v(xarr.xr10c2.qb)={vdd}
+ v(xarr.xr10c3.q)={vdd} v(xarr.xr10c3.qb)=0
+ v(xarr.xr10c4.q)=0 v(xarr.xr10c4.qb)={vdd}
+ v(xarr.xr10c5.q)={vdd} v(xarr.xr10c5.qb)=0
+ v(xarr.xr10c6.q)=0 v(xarr.xr10c6.qb)={vdd}
+ v(xarr.xr10c7.q)={vdd} v(xarr.xr10c7.qb)=0
+ v(xarr.xr10c8.q)=0 v(xarr.xr10c8.qb)={vdd}
+ v(xarr.xr10c9.q)={vdd} v(xarr.xr10c9.qb)=0
+ v(xarr.xr10c10.q)=0 v(xarr.xr10c10.qb)={vdd}
+ v(xarr.xr10c11.q)={vdd} v(xarr.xr10c11.qb)=0
+ v(xarr.xr10c12.q)=0 v(xarr.xr10c12.qb)={vdd}
+ v(xarr.xr10c13.q)={vdd} v(xarr.xr10c13.qb)=0
+ v(xarr.xr10c14.q)=0 v(xarr.xr10c14.qb)={vdd}
+ v(xarr.xr10c15.q)={vdd} v(xarr.xr10c15.qb)=0
.ic v(xarr.xr11c0.q)={vdd} v(xarr.xr11c0.qb)=0
+ v(xarr.xr11c1.q)=0 v(xarr.xr11c1.qb)={vdd}
+ v(xarr.xr11c2.q)={vdd} v(xarr.xr11c2.qb)=0
+ v(xarr.xr11c3.q)=0 v(xarr.xr11c3.qb)={vdd}
+ v(xarr.xr11c4.q)={vdd} v(xarr.xr11c4.qb)=0
+ v(xarr.xr11c5.q)=0 v(xarr.xr11c5.qb)={vdd}
+ v(xarr.xr11c6.q)={vdd} v(xarr.xr11c6.qb)=0
+ v(xarr.xr11c7.q)=0 v(xarr.xr11c7.qb)={vdd}
+ v(xarr.xr11c8.q)={vdd} v(xarr.xr11c8.qb)=0
+ v(xarr.xr11c9.q)=0 v(xarr.xr11c9.qb)={vdd}
+ v(xarr.xr11c10.q)={vdd} v(xarr.xr11c10.qb)=0
+ v(xarr.xr11c11.q)=0 v(xarr.xr11c11.qb)={vdd}
+ v(xarr.xr11c12.q)={vdd} v(xarr.xr11c12.qb)=0
+ v(xarr.xr11c13.q)=0 v(xarr.xr11c13.qb)={vdd}
+ v(xarr.xr11c14.q)={vdd} v(xarr.xr11c14.qb)=0
+ v(xarr.xr11c15.q)=0 v(xarr.xr11c15.qb)={vdd}
.ic v(xarr.xr12c0.q)=0 v(xarr.xr12c0.qb)={vdd}
+ v(xarr.xr12c1.q)={vdd} v(xarr.xr12c1.qb)=0
+ v(xarr.xr12c2.q)=0 v(xarr.xr12c2.qb)={vdd}
+ v(xarr.xr12c3.q)={vdd} v(xarr.xr12c3.qb)=0
+ v(xarr.xr12c4.q)=0 v(xarr.xr12c4.qb)={vdd}
+ v(xarr.xr12c5.q)={vdd} v(xarr.xr12c5.qb)=0
+ v(xarr.xr12c6.q)=0 v(xarr.xr12c6.qb)={vdd}
+ v(xarr.xr12c7.q)={vdd} v(xarr.xr12c7.qb)=0
+ v(xarr.xr12c8.q)=0 v(xarr.xr12c8.qb)={vdd}
+ v(xarr.xr12c9.q)={vdd} v(xarr.xr12c9.qb)=0
+ v(xarr.xr12c10.q)=0 v(xarr.xr12c10.qb)={vdd}
+ v(xarr.xr12c11.q)={vdd} v(xarr.xr12c11.qb)=0
+ v(xarr.xr12c12.q)=0 v(xarr.xr12c12.qb)={vdd}
+ v(xarr.xr12c13.q)={vdd} v(xarr.xr12c13.qb)=0
+ v(xarr.xr12c14.q)=0 v(xarr.xr12c14.qb)={vdd}
+ v(xarr.xr12c15.q)={vdd} v(xarr.xr12c15.qb)=0
.ic v(xarr.xr13c0.q)={vdd} v(xarr.xr13c0.qb)=0
+ v(xarr.xr13c1.q)=0 v(xarr.xr13c1.qb)={vdd}
+ v(xarr.xr13c2.q)={vdd} v(xarr.xr13c2.qb)=0
+ v(xarr.xr13c3.q)=0 v(xarr.xr13c3.qb)={vdd}
+ v(xarr.xr13c4.q)={vdd} v(xarr.xr13c4.qb)=0
+ v(xarr.xr13c5.q)=0 v(xarr.xr13c5.qb)={vdd}
+ v(xarr.xr13c6.q)={vdd} v(xarr.xr13c6.qb)=0
+ v(xarr.xr13c7.q)=0 v(xarr.xr13c7.qb)={vdd}
+ v(xarr.xr13c8.q)={vdd} v(xarr.xr13c8.qb)=0
+ v(xarr.xr13c9.q)=0 v(xarr.xr13c9.qb)={vdd}
+ v(xarr.xr13c10.q)={vdd} v(xarr.xr13c10.qb)=0
+ v(xarr.xr13c11.q)=0 v(xarr.xr13c11.qb)={vdd}
+ v(xarr.xr13c12.q)={vdd} v(xarr.xr13c12.qb)=0
+ v(xarr.xr13c13.q)=0 v(xarr.xr13c13.qb)={vdd}
+ v(xarr.xr13c14.q)={vdd} v(xarr.xr13c14.qb)=0
+ v(xarr.xr13c15.q)=0 v(xarr.xr13c15.qb)={vdd}
.ic v(xarr.xr14c0.q)=0 v(xarr.xr14c0.qb)={vdd}
+ v(xarr.xr14c1.q)={vdd} v(xarr.xr14c1.qb)=0
+ v(xarr.xr14c2.q)=0 v(xarr.xr14c2.qb)={vdd}
+ v(xarr.xr14c3.q)={vdd} v(xarr.xr14c3.qb)=0
+ v(xarr.xr14c4.q)=0 v(xarr.xr14c4.qb)={vdd}
+ v(xarr.xr14c5.q)={vdd} v(xarr.xr14c5.qb)=0
+ v(xarr.xr14c6.q)=0 v(xarr.xr14c6.qb)={vdd}
+ v(xarr.xr14c7.q)={vdd} v(xarr.xr14c7.qb)=0
+ v(xarr.xr14c8.q)=0 v(xarr.xr14c8.qb)={vdd}
+ v(xarr.xr14c9.q)={vdd} v(xarr.xr14c9.qb)=0
+ v(xarr.xr14c10.q)=0 v(xarr.xr14c10.qb)={vdd}
+ v(xarr.xr14c11.q)={vdd} v(xarr.xr14c11.qb)=0
+ v(xarr.xr14c12.q)=0 v(xarr.xr14c12.qb)={vdd}
+ v(xarr.xr14c13.q)={vdd} v(xarr.xr14c13.qb)=0
+ v(xarr.xr14c14.q)=0 v(xarr.xr14c14.qb)={vdd}
+ v(xarr.xr14c15.q)={vdd} v(xarr.xr14c15.qb)=0
.ic v(xarr.xr15c0.q)={vdd} v(xarr.xr15c0.qb)=0
+ v(xarr.xr15c1.q)=0 v(xarr.xr15c1.qb)={vdd}
+ v(xarr.xr15c2.q)={vdd} v(xarr.xr15c2.qb)=0
+ v(xarr.xr15c3.q)=0 v(xarr.xr15c3.qb)={vdd}
+ v(xarr.xr15c4.q)={vdd} v(xarr.xr15c4.qb)=0
+ v(xarr.xr15c5.q)=0 v(xarr.xr15c5.qb)={vdd}
+ v(xarr.xr15c6.q)={vdd} v(xarr.xr15c6.qb)=0
+ v(xarr.xr15c7.q)=0 v(xarr.xr15c7.qb)={vdd}
+ v(xarr.xr15c8.q)={vdd} v(xarr.xr15c8.qb)=0
+ v(xarr.xr15c9.q)=0 v(xarr.xr15c9.qb)={vdd}
+ v(xarr.xr15c10.q)={vdd} v(xarr.xr15c10.qb)=0
+ v(xarr.xr15c11.q)=0 v(xarr.xr15c11.qb)={vdd}
+ v(xarr.xr15c12.q)={vdd} v(xarr.xr15c12.qb)=0
+ v(xarr.xr15c13.q)=0 v(xarr.xr15c13.qb)={vdd}
+ v(xarr.xr15c14.q)={vdd} v(xarr.xr15c14.qb)=0
+ v(xarr.xr15c15.q)=0 v(xarr.xr15c15.qb)={vdd}

* --------------------------------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------------------------------
.save v(WLOFF) v(VDD) v(WL0) v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7) v(WL8) v(WL9)
+ v(WL10) v(WL11) v(WL12) v(WL13) v(WL14) v(WL15)

.control
set num_threads=1
tran 20p 12n
meas tran vd FIND v(VDD) AT=1n
let half = vd/2
set halfv = $&half
let lo10 = 0.1*vd
set lo10v = $&lo10
* wl_wake_max_mv: the highest any WL reaches in the wake, 0 to 3.5 ns
meas tran w0 MAX v(WL0) FROM=0 TO=3.5n
meas tran w1 MAX v(WL1) FROM=0 TO=3.5n
meas tran w2 MAX v(WL2) FROM=0 TO=3.5n
meas tran w3 MAX v(WL3) FROM=0 TO=3.5n
meas tran w4 MAX v(WL4) FROM=0 TO=3.5n
meas tran w5 MAX v(WL5) FROM=0 TO=3.5n
meas tran w6 MAX v(WL6) FROM=0 TO=3.5n
meas tran w7 MAX v(WL7) FROM=0 TO=3.5n
meas tran w8 MAX v(WL8) FROM=0 TO=3.5n
meas tran w9 MAX v(WL9) FROM=0 TO=3.5n
meas tran w10 MAX v(WL10) FROM=0 TO=3.5n
meas tran w11 MAX v(WL11) FROM=0 TO=3.5n
meas tran w12 MAX v(WL12) FROM=0 TO=3.5n
meas tran w13 MAX v(WL13) FROM=0 TO=3.5n
meas tran w14 MAX v(WL14) FROM=0 TO=3.5n
meas tran w15 MAX v(WL15) FROM=0 TO=3.5n
let wk = w0
if w1 gt wk
  let wk = w1
end
if w2 gt wk
  let wk = w2
end
if w3 gt wk
  let wk = w3
end
if w4 gt wk
  let wk = w4
end
if w5 gt wk
  let wk = w5
end
if w6 gt wk
  let wk = w6
end
if w7 gt wk
  let wk = w7
end
if w8 gt wk
  let wk = w8
end
if w9 gt wk
  let wk = w9
end
if w10 gt wk
  let wk = w10
end
if w11 gt wk
  let wk = w11
end
if w12 gt wk
  let wk = w12
end
if w13 gt wk
  let wk = w13
end
if w14 gt wk
  let wk = w14
end
if w15 gt wk
  let wk = w15
end
let wl_wake_max_mv = wk*1000
echo "wl_wake_max_mv = $&wl_wake_max_mv"
* t_clamp_ns: WLOFF rise at 50 % to WL15 under 10 % of VDD; the clamp must empty the WL within 1 ns
meas tran wlhi FIND v(WL15) AT=6.9n
echo "wl15_on_v = $&wlhi"
meas tran tcl TRIG v(WLOFF) VAL=$halfv RISE=1 TD=6.5n TARG v(WL15) VAL=$lo10v FALL=1 TD=6.5n
let t_clamp_ns = tcl*1e9
echo "t_clamp_ns = $&t_clamp_ns"
* wl_pd_mv: the highest WL level over the last 2 ns of power-down
meas tran p0 MAX v(WL0) FROM=10n TO=12n
meas tran p1 MAX v(WL1) FROM=10n TO=12n
meas tran p2 MAX v(WL2) FROM=10n TO=12n
meas tran p3 MAX v(WL3) FROM=10n TO=12n
meas tran p4 MAX v(WL4) FROM=10n TO=12n
meas tran p5 MAX v(WL5) FROM=10n TO=12n
meas tran p6 MAX v(WL6) FROM=10n TO=12n
meas tran p7 MAX v(WL7) FROM=10n TO=12n
meas tran p8 MAX v(WL8) FROM=10n TO=12n
meas tran p9 MAX v(WL9) FROM=10n TO=12n
meas tran p10 MAX v(WL10) FROM=10n TO=12n
meas tran p11 MAX v(WL11) FROM=10n TO=12n
meas tran p12 MAX v(WL12) FROM=10n TO=12n
meas tran p13 MAX v(WL13) FROM=10n TO=12n
meas tran p14 MAX v(WL14) FROM=10n TO=12n
meas tran p15 MAX v(WL15) FROM=10n TO=12n
let pk = p0
if p1 gt pk
  let pk = p1
end
if p2 gt pk
  let pk = p2
end
if p3 gt pk
  let pk = p3
end
if p4 gt pk
  let pk = p4
end
if p5 gt pk
  let pk = p5
end
if p6 gt pk
  let pk = p6
end
if p7 gt pk
  let pk = p7
end
if p8 gt pk
  let pk = p8
end
if p9 gt pk
  let pk = p9
end
if p10 gt pk
  let pk = p10
end
if p11 gt pk
  let pk = p11
end
if p12 gt pk
  let pk = p12
end
if p13 gt pk
  let pk = p13
end
if p14 gt pk
  let pk = p14
end
if p15 gt pk
  let pk = p15
end
let wl_pd_mv = pk*1000
echo "wl_pd_mv = $&wl_pd_mv"
.endc
.end
