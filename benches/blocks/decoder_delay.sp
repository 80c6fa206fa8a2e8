* ==================================================================================================
* decoder_delay.sp: row decoder delays into the 16x16 array
* ==================================================================================================

* --------------------------------------------------------------------------------------------------
* Cells and supplies
* --------------------------------------------------------------------------------------------------
.include $ROOT/cells/array16x16.sp

VDD VDD 0 {vdd}
* VDDP at the lowest the header may leave it, 60 mV under VDD: the slow side at every corner
VDDP VDDP 0 {vdd-0.06}
VSS VSS 0 0

* --------------------------------------------------------------------------------------------------
* Stimulus
* --------------------------------------------------------------------------------------------------
* Kit buffers from PWL sources with 100 ps edges: addresses and WLEN on VDDP, as from the flops and
* the control; WLOFF low on VDD. Row 15 (A4..A1 = 1111, the far end of the driver column) at 0.5 ns,
* WLEN high 1.5-3.0 ns; row 0 at 4.0 ns, WLEN high 5.5-7.0 ns. Addresses change only while WLEN is low.
VA4 A4S 0 PWL(0 0 0.4n 0 0.5n {vdd} 3.9n {vdd} 4.0n 0)
VA3 A3S 0 PWL(0 0 0.4n 0 0.5n {vdd} 3.9n {vdd} 4.0n 0)
VA2 A2S 0 PWL(0 0 0.4n 0 0.5n {vdd} 3.9n {vdd} 4.0n 0)
VA1 A1S 0 PWL(0 0 0.4n 0 0.5n {vdd} 3.9n {vdd} 4.0n 0)
VEN ENS 0 PWL(0 0 1.4n 0 1.5n {vdd} 2.9n {vdd} 3.0n 0 5.4n 0 5.5n {vdd} 6.9n {vdd} 7.0n 0)
VOFF OFFS 0 0
XBA4  A4R   A4S  VDDP VSS sg13g2_buf_2
XBA3  A3R   A3S  VDDP VSS sg13g2_buf_2
XBA2  A2R   A2S  VDDP VSS sg13g2_buf_2
XBA1  A1R   A1S  VDDP VSS sg13g2_buf_2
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
.save v(WLEN) v(VDDP) v(WL0) v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7) v(WL8) v(WL9)
+ v(WL10) v(WL11) v(WL12) v(WL13) v(WL14) v(WL15) v(A4R) v(xdec.pa3) v(xdec.pa0)

.control
set num_threads=1
tran 20p 8n
meas tran vp FIND v(VDDP) AT=1n
let half = vp/2
set halfv = $&half
let lo10 = 0.1*vp
set lo10v = $&lo10
let hi90 = 0.9*vp
set hi90v = $&hi90
* WLEN at the decoder pin to WL, 50 % points; WL15 fall and its 10-90 % rise
meas tran d15 TRIG v(WLEN) VAL=$halfv RISE=1 TARG v(WL15) VAL=$halfv RISE=1
meas tran d0 TRIG v(WLEN) VAL=$halfv RISE=2 TARG v(WL0) VAL=$halfv RISE=1
meas tran f15 TRIG v(WLEN) VAL=$halfv FALL=1 TARG v(WL15) VAL=$halfv FALL=1
meas tran r15 TRIG v(WL15) VAL=$lo10v RISE=1 TARG v(WL15) VAL=$hi90v RISE=1
let t_wl15_ns = d15*1e9
let t_wl0_ns = d0*1e9
let t_wl15_fall_ns = f15*1e9
let t_wl15_rise_ns = r15*1e9
echo "t_wl15_ns = $&t_wl15_ns"
echo "t_wl0_ns = $&t_wl0_ns"
echo "t_wl15_fall_ns = $&t_wl15_fall_ns"
echo "t_wl15_rise_ns = $&t_wl15_rise_ns"
* Address pin to predecode line, the worse of PA3 (true) and PA0 (complement)
* The address must settle this long before WLEN rises.
meas tran pa3 TRIG v(A4R) VAL=$halfv RISE=1 TARG v(xdec.pa3) VAL=$halfv RISE=1
meas tran pa0 TRIG v(A4R) VAL=$halfv FALL=1 TARG v(xdec.pa0) VAL=$halfv RISE=1
let t_pre_ns = pa3*1e9
if pa0 gt pa3
  let t_pre_ns = pa0*1e9
end
echo "t_pre_ns = $&t_pre_ns"
* Unaddressed word lines: WL1..WL14 over the run, WL0 in the first pulse, WL15 in the second
meas tran m1 MAX v(WL1)
meas tran m2 MAX v(WL2)
meas tran m3 MAX v(WL3)
meas tran m4 MAX v(WL4)
meas tran m5 MAX v(WL5)
meas tran m6 MAX v(WL6)
meas tran m7 MAX v(WL7)
meas tran m8 MAX v(WL8)
meas tran m9 MAX v(WL9)
meas tran m10 MAX v(WL10)
meas tran m11 MAX v(WL11)
meas tran m12 MAX v(WL12)
meas tran m13 MAX v(WL13)
meas tran m14 MAX v(WL14)
let others = m1
if m2 gt others
  let others = m2
end
if m3 gt others
  let others = m3
end
if m4 gt others
  let others = m4
end
if m5 gt others
  let others = m5
end
if m6 gt others
  let others = m6
end
if m7 gt others
  let others = m7
end
if m8 gt others
  let others = m8
end
if m9 gt others
  let others = m9
end
if m10 gt others
  let others = m10
end
if m11 gt others
  let others = m11
end
if m12 gt others
  let others = m12
end
if m13 gt others
  let others = m13
end
if m14 gt others
  let others = m14
end
meas tran m0 MAX v(WL0) FROM=0 TO=3.9n
meas tran m15 MAX v(WL15) FROM=4.0n TO=8n
if m0 gt others
  let others = m0
end
if m15 gt others
  let others = m15
end
let wl_other_max_mv = others*1000
echo "wl_other_max_mv = $&wl_other_max_mv"
* Lower of the two addressed WLs at mid-pulse
meas tran s15 FIND v(WL15) AT=2.5n
meas tran s0 FIND v(WL0) AT=6.5n
let wl_sel_min_v = s15
if s0 lt s15
  let wl_sel_min_v = s0
end
echo "wl_sel_min_v = $&wl_sel_min_v"
.endc
.end
