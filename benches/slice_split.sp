* ==================================================================================================
* slice_split.sp: sense slice, amplifier split against data-line split
* ==================================================================================================

* --------------------------------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------------------------------
* VDDP a 40 mV header drop under VDD
.param vdrop=0.04
.param vp={vdd-vdrop}
VDD  VDD  0 {vdd}
VDDP VDDP 0 {vp}
VSS VSS 0 0

* --------------------------------------------------------------------------------------------------
* Controls
* --------------------------------------------------------------------------------------------------
* The control's tt timing at every corner, as in benches/blocks/slice_read.sp: PWL sources with
* 100 ps edges through kit buffers on VDDP.
XB_PRE0_N PRE0_N IN_PRE0_N VDDP VSS sg13g2_buf_2
XB_PRE1_N PRE1_N IN_PRE1_N VDDP VSS sg13g2_buf_2
XB_PRED_N PRED_N IN_PRED_N VDDP VSS sg13g2_buf_2
XB_SEL0   SEL0   IN_SEL0   VDDP VSS sg13g2_buf_2
XB_SEL0_N SEL0_N IN_SEL0_N VDDP VSS sg13g2_buf_2
XB_SEL1   SEL1   IN_SEL1   VDDP VSS sg13g2_buf_2
XB_SEL1_N SEL1_N IN_SEL1_N VDDP VSS sg13g2_buf_2
XB_SAE    SAE    IN_SAE    VDDP VSS sg13g2_buf_2
XB_WDEN   WDEN   IN_WDEN   VDDP VSS sg13g2_buf_2
XB_D      D      IN_D      VDDP VSS sg13g2_buf_2
XB_WL15   WL15   IN_WL15   VDDP VSS sg13g2_buf_4
XB_WL14   WL14   IN_WL14   VDDP VSS sg13g2_buf_4
XCWL15 WL15 VSS cparasitic c=23.18f  ; word-line wire across the 16 columns, 1.45 fF a drawn cell
XCWL14 WL14 VSS cparasitic c=23.18f

* Reads of row 15 at 2 ns and row 14 at 7 ns
V_PRE0_N IN_PRE0_N 0 PWL(0 0 2.40n 0 2.50n {vp} 5.00n {vp} 5.10n 0 7.40n 0 7.50n {vp} 10.00n {vp} 10.10n 0)
V_PRE1_N IN_PRE1_N 0 0
V_PRED_N IN_PRED_N 0 PWL(0 0 2.40n 0 2.50n {vp} 5.00n {vp} 5.10n 0 7.40n 0 7.50n {vp} 10.00n {vp} 10.10n 0)
V_SEL0   IN_SEL0   0 PWL(0 0 2.40n 0 2.50n {vp} 3.25n {vp} 3.35n 0 7.40n 0 7.50n {vp} 8.25n {vp} 8.35n 0)
V_SEL0_N IN_SEL0_N 0 PWL(0 {vp} 2.40n {vp} 2.50n 0 3.25n 0 3.35n {vp} 7.40n {vp} 7.50n 0 8.25n 0 8.35n {vp})
V_SEL1   IN_SEL1   0 0
V_SEL1_N IN_SEL1_N 0 {vp}
V_SAE    IN_SAE    0 PWL(0 0 2.92n 0 3.02n {vp} 5.00n {vp} 5.10n 0 7.92n 0 8.02n {vp} 10.00n {vp} 10.10n 0)
V_WDEN IN_WDEN 0 0
V_D    IN_D    0 0
V_WL15 IN_WL15 0 PWL(0 0 2.50n 0 2.60n {vp} 3.30n {vp} 3.40n 0)
V_WL14 IN_WL14 0 PWL(0 0 7.50n 0 7.60n {vp} 8.30n {vp} 8.40n 0)

* --------------------------------------------------------------------------------------------------
* Slice and its next stage
* --------------------------------------------------------------------------------------------------
XDUT BL0 BLB0 BL1 BLB1 PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N D WDEN SAE SO SOB VDDP VDD VSS sense_slice
XIL0 SOL  SO  VDDP VSS sg13g2_inv_1  ; SR latch input gate
XIL1 SOBL SOB VDDP VSS sg13g2_inv_1  ; SR latch input gate
XCSO  SO  VSS cparasitic c=1f  ; wire to the SR latch
XCSOB SOB VSS cparasitic c=1f

* --------------------------------------------------------------------------------------------------
* Bit-line loads
* --------------------------------------------------------------------------------------------------
* 16 schematic cells a column and the drawn cells' wire, 16 x 0.911 fF (cells/bitcell_loads.txt)
XA0_0  BL0 BLB0 VSS  VDD VSS bitcell
XA0_1  BL0 BLB0 VSS  VDD VSS bitcell
XA0_2  BL0 BLB0 VSS  VDD VSS bitcell
XA0_3  BL0 BLB0 VSS  VDD VSS bitcell
XA0_4  BL0 BLB0 VSS  VDD VSS bitcell
XA0_5  BL0 BLB0 VSS  VDD VSS bitcell
XA0_6  BL0 BLB0 VSS  VDD VSS bitcell
XA0_7  BL0 BLB0 VSS  VDD VSS bitcell
XA0_8  BL0 BLB0 VSS  VDD VSS bitcell
XA0_9  BL0 BLB0 VSS  VDD VSS bitcell
XA0_10 BL0 BLB0 VSS  VDD VSS bitcell
XA0_11 BL0 BLB0 VSS  VDD VSS bitcell
XA0_12 BL0 BLB0 VSS  VDD VSS bitcell
XA0_13 BL0 BLB0 VSS  VDD VSS bitcell
XA0_14 BL0 BLB0 WL14 VDD VSS bitcell
XA0_15 BL0 BLB0 WL15 VDD VSS bitcell
XCW0  BL0  VSS cparasitic c=14.58f
XCWB0 BLB0 VSS cparasitic c=14.58f
XA1_0  BL1 BLB1 VSS  VDD VSS bitcell
XA1_1  BL1 BLB1 VSS  VDD VSS bitcell
XA1_2  BL1 BLB1 VSS  VDD VSS bitcell
XA1_3  BL1 BLB1 VSS  VDD VSS bitcell
XA1_4  BL1 BLB1 VSS  VDD VSS bitcell
XA1_5  BL1 BLB1 VSS  VDD VSS bitcell
XA1_6  BL1 BLB1 VSS  VDD VSS bitcell
XA1_7  BL1 BLB1 VSS  VDD VSS bitcell
XA1_8  BL1 BLB1 VSS  VDD VSS bitcell
XA1_9  BL1 BLB1 VSS  VDD VSS bitcell
XA1_10 BL1 BLB1 VSS  VDD VSS bitcell
XA1_11 BL1 BLB1 VSS  VDD VSS bitcell
XA1_12 BL1 BLB1 VSS  VDD VSS bitcell
XA1_13 BL1 BLB1 VSS  VDD VSS bitcell
XA1_14 BL1 BLB1 WL14 VDD VSS bitcell
XA1_15 BL1 BLB1 WL15 VDD VSS bitcell
XCW1  BL1  VSS cparasitic c=14.58f
XCWB1 BLB1 VSS cparasitic c=14.58f

* --------------------------------------------------------------------------------------------------
* Stored data
* --------------------------------------------------------------------------------------------------
* Row 15 holds 1 and row 14 holds 0: the second read follows a read of opposite data with no write
* between (design review R3).
.ic v(xa0_15.q)={vdd} v(xa0_15.qb)=0 v(xa0_14.q)=0 v(xa0_14.qb)={vdd}
.ic v(xa1_15.q)={vdd} v(xa1_15.qb)=0 v(xa1_14.q)=0 v(xa1_14.qb)={vdd}
.ic v(xa0_0.q)=0 v(xa0_0.qb)={vdd} v(xa0_1.q)=0 v(xa0_1.qb)={vdd} v(xa0_2.q)=0 v(xa0_2.qb)={vdd}
.ic v(xa0_3.q)=0 v(xa0_3.qb)={vdd} v(xa0_4.q)=0 v(xa0_4.qb)={vdd} v(xa0_5.q)=0 v(xa0_5.qb)={vdd}
.ic v(xa0_6.q)=0 v(xa0_6.qb)={vdd} v(xa0_7.q)={vdd} v(xa0_7.qb)=0 v(xa0_8.q)={vdd} v(xa0_8.qb)=0
.ic v(xa0_9.q)={vdd} v(xa0_9.qb)=0 v(xa0_10.q)={vdd} v(xa0_10.qb)=0 v(xa0_11.q)={vdd} v(xa0_11.qb)=0
.ic v(xa0_12.q)={vdd} v(xa0_12.qb)=0 v(xa0_13.q)={vdd} v(xa0_13.qb)=0
.ic v(xa1_0.q)=0 v(xa1_0.qb)={vdd} v(xa1_1.q)={vdd} v(xa1_1.qb)=0 v(xa1_2.q)=0 v(xa1_2.qb)={vdd}
.ic v(xa1_3.q)={vdd} v(xa1_3.qb)=0 v(xa1_4.q)=0 v(xa1_4.qb)={vdd} v(xa1_5.q)={vdd} v(xa1_5.qb)=0
.ic v(xa1_6.q)=0 v(xa1_6.qb)={vdd} v(xa1_7.q)={vdd} v(xa1_7.qb)=0 v(xa1_8.q)=0 v(xa1_8.qb)={vdd}
.ic v(xa1_9.q)={vdd} v(xa1_9.qb)=0 v(xa1_10.q)=0 v(xa1_10.qb)={vdd} v(xa1_11.q)={vdd} v(xa1_11.qb)=0
.ic v(xa1_12.q)=0 v(xa1_12.qb)={vdd} v(xa1_13.q)={vdd} v(xa1_13.qb)=0

* --------------------------------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------------------------------
.save v(VDDP) v(SO) v(SOB) v(SAE) v(xdut.dl) v(xdut.dlb)

.control
set num_threads=1
tran 20p 11n

* Splits at SAE's 20 % of VDDP, just before the amplifier starts
let vpp  = v(VDDP)[0]
let vpre = 0.2*vpp
let dso  = v(SO)-v(SOB)
let ddl  = v(xdut.dl)-v(xdut.dlb)
meas tran tpre1 when v(SAE)=$&vpre rise=1 td=2.5n
meas tran so1 find dso at=$&tpre1
meas tran dl1 find ddl at=$&tpre1
meas tran tpre2 when v(SAE)=$&vpre rise=1 td=7.5n
meas tran so2 find dso at=$&tpre2
meas tran dl2 find ddl at=$&tpre2
meas tran out1 find dso at=4.5n
meas tran out2 find dso at=9.5n

* Figures
* Signed by the expected data, so a wrong-way split reads negative; each figure is the worse read.
let sos1 = so1*1e3
let dls1 = dl1*1e3
let sos2 = -1*so2*1e3
let dls2 = -1*dl2*1e3
let rat1 = sos1/dls1
let rat2 = sos2/dls2
let so_min = sos1
if sos2 lt so_min
  let so_min = sos2
end
let dl_min = dls1
if dls2 lt dl_min
  let dl_min = dls2
end
let rat_min = rat1
if rat2 lt rat_min
  let rat_min = rat2
end
* Wrong way or under half of VDDP
let errors = (out1 lt 0.5*vpp) + (-1*out2 lt 0.5*vpp)
echo "read 1 (data 1): so split $&sos1 mV, dl split $&dls1 mV, ratio $&rat1"
echo "read 2 (data 0): so split $&sos2 mV, dl split $&dls2 mV, ratio $&rat2"
echo "so_split_mv = $&so_min"
echo "dl_split_mv = $&dl_min"
echo "so_over_dl = $&rat_min"
echo "read_errors = $&errors"
.endc
.end
