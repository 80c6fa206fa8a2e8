* ==================================================================================================
* slice_read.sp: sense slice writes and reads, both columns
* ==================================================================================================
* The timing is fixed PWL at the contract's tt values, so the splits are larger than with the
* control's own chain, which sets the real SAE time at each corner.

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
* Kit buffers on VDDP from PWL sources with 100 ps edges, one 10 ns cycle each after 10 ns of
* precharge. Release of select and precharge 0.40 ns, WL buffer input 0.50 ns, SAE buffer input 0.92 ns
* (SAE at about 1.0 ns), SEL off 1.25 ns, WL off 1.30 ns; a write holds SEL and WDEN to 2.05 ns and WL to
* 1.85 ns; all return to precharge at 5.0 ns.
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
XB_WL     WL15   IN_WL     VDDP VSS sg13g2_buf_4
XCWL WL15 VSS cparasitic c=8f  ; word-line wire across the 16 columns (only two cells' gates are on it here)

* Cycles from 10 ns: write c0 0, read c0 0, write c0 1, read c0 1, write c1 0, read c0 1, read c1 0,
* write c1 1, read c1 1, write c0 0, read c1 1, read c0 0
V_PRE0_N IN_PRE0_N 0 PWL(0 0 10.40n 0 10.50n {vp} 15.00n {vp} 15.10n 0 20.40n 0 20.50n {vp} 25.00n {vp} 25.10n 0 30.40n 0 30.50n {vp} 35.00n {vp} 35.10n 0 40.40n 0 40.50n {vp} 45.00n {vp} 45.10n 0 60.40n 0 60.50n {vp} 65.00n {vp} 65.10n 0 100.40n 0 100.50n {vp} 105.00n {vp} 105.10n 0 120.40n 0 120.50n {vp} 125.00n {vp} 125.10n 0)
V_PRE1_N IN_PRE1_N 0 PWL(0 0 50.40n 0 50.50n {vp} 55.00n {vp} 55.10n 0 70.40n 0 70.50n {vp} 75.00n {vp} 75.10n 0 80.40n 0 80.50n {vp} 85.00n {vp} 85.10n 0 90.40n 0 90.50n {vp} 95.00n {vp} 95.10n 0 110.40n 0 110.50n {vp} 115.00n {vp} 115.10n 0)
V_PRED_N IN_PRED_N 0 PWL(0 0 10.40n 0 10.50n {vp} 15.00n {vp} 15.10n 0 20.40n 0 20.50n {vp} 25.00n {vp} 25.10n 0 30.40n 0 30.50n {vp} 35.00n {vp} 35.10n 0 40.40n 0 40.50n {vp} 45.00n {vp} 45.10n 0 50.40n 0 50.50n {vp} 55.00n {vp} 55.10n 0 60.40n 0 60.50n {vp} 65.00n {vp} 65.10n 0 70.40n 0 70.50n {vp} 75.00n {vp} 75.10n 0 80.40n 0 80.50n {vp} 85.00n {vp} 85.10n 0 90.40n 0 90.50n {vp} 95.00n {vp} 95.10n 0 100.40n 0 100.50n {vp} 105.00n {vp} 105.10n 0 110.40n 0 110.50n {vp} 115.00n {vp} 115.10n 0 120.40n 0 120.50n {vp} 125.00n {vp} 125.10n 0)
V_SEL0 IN_SEL0 0 PWL(0 0 10.40n 0 10.50n {vp} 12.05n {vp} 12.15n 0 20.40n 0 20.50n {vp} 21.25n {vp} 21.35n 0 30.40n 0 30.50n {vp} 32.05n {vp} 32.15n 0 40.40n 0 40.50n {vp} 41.25n {vp} 41.35n 0 60.40n 0 60.50n {vp} 61.25n {vp} 61.35n 0 100.40n 0 100.50n {vp} 102.05n {vp} 102.15n 0 120.40n 0 120.50n {vp} 121.25n {vp} 121.35n 0)
V_SEL0_N IN_SEL0_N 0 PWL(0 {vp} 10.40n {vp} 10.50n 0 12.05n 0 12.15n {vp} 20.40n {vp} 20.50n 0 21.25n 0 21.35n {vp} 30.40n {vp} 30.50n 0 32.05n 0 32.15n {vp} 40.40n {vp} 40.50n 0 41.25n 0 41.35n {vp} 60.40n {vp} 60.50n 0 61.25n 0 61.35n {vp} 100.40n {vp} 100.50n 0 102.05n 0 102.15n {vp} 120.40n {vp} 120.50n 0 121.25n 0 121.35n {vp})
V_SEL1 IN_SEL1 0 PWL(0 0 50.40n 0 50.50n {vp} 52.05n {vp} 52.15n 0 70.40n 0 70.50n {vp} 71.25n {vp} 71.35n 0 80.40n 0 80.50n {vp} 82.05n {vp} 82.15n 0 90.40n 0 90.50n {vp} 91.25n {vp} 91.35n 0 110.40n 0 110.50n {vp} 111.25n {vp} 111.35n 0)
V_SEL1_N IN_SEL1_N 0 PWL(0 {vp} 50.40n {vp} 50.50n 0 52.05n 0 52.15n {vp} 70.40n {vp} 70.50n 0 71.25n 0 71.35n {vp} 80.40n {vp} 80.50n 0 82.05n 0 82.15n {vp} 90.40n {vp} 90.50n 0 91.25n 0 91.35n {vp} 110.40n {vp} 110.50n 0 111.25n 0 111.35n {vp})
V_SAE IN_SAE 0 PWL(0 0 20.92n 0 21.02n {vp} 25.00n {vp} 25.10n 0 40.92n 0 41.02n {vp} 45.00n {vp} 45.10n 0 60.92n 0 61.02n {vp} 65.00n {vp} 65.10n 0 70.92n 0 71.02n {vp} 75.00n {vp} 75.10n 0 90.92n 0 91.02n {vp} 95.00n {vp} 95.10n 0 110.92n 0 111.02n {vp} 115.00n {vp} 115.10n 0 120.92n 0 121.02n {vp} 125.00n {vp} 125.10n 0)
V_WDEN IN_WDEN 0 PWL(0 0 10.40n 0 10.50n {vp} 12.05n {vp} 12.15n 0 30.40n 0 30.50n {vp} 32.05n {vp} 32.15n 0 50.40n 0 50.50n {vp} 52.05n {vp} 52.15n 0 80.40n 0 80.50n {vp} 82.05n {vp} 82.15n 0 100.40n 0 100.50n {vp} 102.05n {vp} 102.15n 0)
V_D IN_D 0 PWL(0 0 30.15n 0 30.25n {vp} 50.15n {vp} 50.25n 0 60.15n 0 60.25n {vp} 70.15n {vp} 70.25n 0 80.15n 0 80.25n {vp} 100.15n {vp} 100.25n 0 110.15n 0 110.25n {vp} 120.15n {vp} 120.25n 0)
V_WL IN_WL 0 PWL(0 0 10.50n 0 10.60n {vp} 11.85n {vp} 11.95n 0 20.50n 0 20.60n {vp} 21.30n {vp} 21.40n 0 30.50n 0 30.60n {vp} 31.85n {vp} 31.95n 0 40.50n 0 40.60n {vp} 41.30n {vp} 41.40n 0 50.50n 0 50.60n {vp} 51.85n {vp} 51.95n 0 60.50n 0 60.60n {vp} 61.30n {vp} 61.40n 0 70.50n 0 70.60n {vp} 71.30n {vp} 71.40n 0 80.50n 0 80.60n {vp} 81.85n {vp} 81.95n 0 90.50n 0 90.60n {vp} 91.30n {vp} 91.40n 0 100.50n 0 100.60n {vp} 101.85n {vp} 101.95n 0 110.50n 0 110.60n {vp} 111.30n {vp} 111.40n 0 120.50n 0 120.60n {vp} 121.30n {vp} 121.40n 0)

* --------------------------------------------------------------------------------------------------
* Slice and its next stage
* --------------------------------------------------------------------------------------------------
XDUT BL0 BLB0 BL1 BLB1 PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N D WDEN SAE SO SOB VDDP VDD VSS sense_slice
XIL0 SOL  SO  VDDP VSS sg13g2_inv_1  ; next stage: one latch input gate
XIL1 SOBL SOB VDDP VSS sg13g2_inv_1  ; next stage: one latch input gate
XCSO  SO  VSS cparasitic c=1f
XCSOB SOB VSS cparasitic c=1f

* --------------------------------------------------------------------------------------------------
* Bit-line loads
* --------------------------------------------------------------------------------------------------
* 16 cells a column, row 15 accessed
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
XA0_14 BL0 BLB0 VSS  VDD VSS bitcell
XA0_15 BL0 BLB0 WL15 VDD VSS bitcell
XCW0  BL0  VSS cparasitic c=8f  ; bit-line wire, 0.5 fF a cell
XCWB0 BLB0 VSS cparasitic c=8f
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
XA1_14 BL1 BLB1 VSS  VDD VSS bitcell
XA1_15 BL1 BLB1 WL15 VDD VSS bitcell
XCW1  BL1  VSS cparasitic c=8f  ; bit-line wire, 0.5 fF a cell
XCWB1 BLB1 VSS cparasitic c=8f

* --------------------------------------------------------------------------------------------------
* Stored data
* --------------------------------------------------------------------------------------------------
* Rows 0-14 hold the data that hurts a read most: column 0 stores 0 (leaks BL low against a read of
* a 1), column 1 stores 1.
.ic v(xa0_0.q)=0 v(xa0_0.qb)={vdd}
.ic v(xa0_1.q)=0 v(xa0_1.qb)={vdd}
.ic v(xa0_2.q)=0 v(xa0_2.qb)={vdd}
.ic v(xa0_3.q)=0 v(xa0_3.qb)={vdd}
.ic v(xa0_4.q)=0 v(xa0_4.qb)={vdd}
.ic v(xa0_5.q)=0 v(xa0_5.qb)={vdd}
.ic v(xa0_6.q)=0 v(xa0_6.qb)={vdd}
.ic v(xa0_7.q)=0 v(xa0_7.qb)={vdd}
.ic v(xa0_8.q)=0 v(xa0_8.qb)={vdd}
.ic v(xa0_9.q)=0 v(xa0_9.qb)={vdd}
.ic v(xa0_10.q)=0 v(xa0_10.qb)={vdd}
.ic v(xa0_11.q)=0 v(xa0_11.qb)={vdd}
.ic v(xa0_12.q)=0 v(xa0_12.qb)={vdd}
.ic v(xa0_13.q)=0 v(xa0_13.qb)={vdd}
.ic v(xa0_14.q)=0 v(xa0_14.qb)={vdd}
.ic v(xa1_0.q)={vdd} v(xa1_0.qb)=0
.ic v(xa1_1.q)={vdd} v(xa1_1.qb)=0
.ic v(xa1_2.q)={vdd} v(xa1_2.qb)=0
.ic v(xa1_3.q)={vdd} v(xa1_3.qb)=0
.ic v(xa1_4.q)={vdd} v(xa1_4.qb)=0
.ic v(xa1_5.q)={vdd} v(xa1_5.qb)=0
.ic v(xa1_6.q)={vdd} v(xa1_6.qb)=0
.ic v(xa1_7.q)={vdd} v(xa1_7.qb)=0
.ic v(xa1_8.q)={vdd} v(xa1_8.qb)=0
.ic v(xa1_9.q)={vdd} v(xa1_9.qb)=0
.ic v(xa1_10.q)={vdd} v(xa1_10.qb)=0
.ic v(xa1_11.q)={vdd} v(xa1_11.qb)=0
.ic v(xa1_12.q)={vdd} v(xa1_12.qb)=0
.ic v(xa1_13.q)={vdd} v(xa1_13.qb)=0
.ic v(xa1_14.q)={vdd} v(xa1_14.qb)=0
.ic v(xa0_15.q)={vdd} v(xa0_15.qb)=0
.ic v(xa1_15.q)={vdd} v(xa1_15.qb)=0

* --------------------------------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------------------------------
.save v(VDDP) v(BL0) v(BLB0) v(BL1) v(BLB1) v(SO) v(SOB) v(SAE) v(SEL0) v(SEL1) v(xdut.dl) v(xdut.dlb)
.save v(xa0_15.q) v(xa1_15.q)

.control
set num_threads=1
tran 20p 131n
let vpp = v(VDDP)[0]
let dbl0 = v(BL0)-v(BLB0)
let dbl1 = v(BL1)-v(BLB1)
let dso = v(SO)-v(SOB)
let ddl = v(xdut.dl)-v(xdut.dlb)
let vhalf = vpp/2
let vpre = 0.2*vpp
let bl_worst = 1e3
let ratio_worst = 1e3
let tres_worst = -1
let dlwin_worst = 1e3
let rd_err = 0
let wr_err = 0
* Each read: bl_split_mv is BL-BLB at SAE's 50 % point, so_split_mv and dl_split_mv SO-SOB and DL-DLB
* when SAE reaches 20 % of VDDP, all signed by the expected data; t_resolve_ps is SAE at 50 % to the
* losing output under 20 % of VDDP; dl_win_min_v the lowest winning data line while selected. A read
* error is SO-SOB at 4.5 ns of the wrong sign or under half of VDDP; a write error the cell's Q at 4.5 ns.
* Cycle 1: write 0 to column 0; check Q of the accessed cell at 14.5 ns
meas tran wq0 find v(xa0_15.q) at=14.50n
let wr_err = wr_err + (wq0 gt vhalf)
* Cycle 2: read column 0, expect 0
meas tran tsae1 when v(SAE)=$&vhalf rise=1 td=20.00n
meas tran tpre1 when v(SAE)=$&vpre rise=1 td=20.00n
meas tran bl1 find dbl0 at=$&tsae1
meas tran so1 find dso at=$&tpre1
meas tran dl1 find ddl at=$&tpre1
meas tran tl1 when v(SO)=$&vpre fall=1 td=20.50n
meas tran dw1 min v(xdut.dlb) from=20.40n to=21.40n
meas tran out1 find dso at=24.50n
let bls1 = -1*bl1*1e3
let sos1 = -1*so1*1e3
let dls1 = -1*dl1*1e3
let rat1 = sos1/dls1
let tr1 = (tl1-tsae1)*1e12
let rd_err = rd_err + (-1*out1 lt 0.5*vpp)
echo "read1_c0_d0: bl_split_mv = $&bls1  so_split_mv = $&sos1  dl_split_mv = $&dls1  so_over_dl = $&rat1  t_resolve_ps = $&tr1  dl_win_min_v = $&dw1"
if bls1 lt bl_worst
  let bl_worst = bls1
end
if rat1 lt ratio_worst
  let ratio_worst = rat1
end
if tr1 gt tres_worst
  let tres_worst = tr1
end
if dw1 lt dlwin_worst
  let dlwin_worst = dw1
end
* Cycle 3: write 1 to column 0; check Q of the accessed cell at 34.5 ns
meas tran wq2 find v(xa0_15.q) at=34.50n
let wr_err = wr_err + (wq2 lt vhalf)
* Cycle 4: read column 0, expect 1
meas tran tsae3 when v(SAE)=$&vhalf rise=1 td=40.00n
meas tran tpre3 when v(SAE)=$&vpre rise=1 td=40.00n
meas tran bl3 find dbl0 at=$&tsae3
meas tran so3 find dso at=$&tpre3
meas tran dl3 find ddl at=$&tpre3
meas tran tl3 when v(SOB)=$&vpre fall=1 td=40.50n
meas tran dw3 min v(xdut.dl) from=40.40n to=41.40n
meas tran out3 find dso at=44.50n
let bls3 = 1*bl3*1e3
let sos3 = 1*so3*1e3
let dls3 = 1*dl3*1e3
let rat3 = sos3/dls3
let tr3 = (tl3-tsae3)*1e12
let rd_err = rd_err + (1*out3 lt 0.5*vpp)
echo "read2_c0_d1: bl_split_mv = $&bls3  so_split_mv = $&sos3  dl_split_mv = $&dls3  so_over_dl = $&rat3  t_resolve_ps = $&tr3  dl_win_min_v = $&dw3"
if bls3 lt bl_worst
  let bl_worst = bls3
end
if rat3 lt ratio_worst
  let ratio_worst = rat3
end
if tr3 gt tres_worst
  let tres_worst = tr3
end
if dw3 lt dlwin_worst
  let dlwin_worst = dw3
end
* Cycle 5: write 0 to column 1; check Q of the accessed cell at 54.5 ns
meas tran wq4 find v(xa1_15.q) at=54.50n
let wr_err = wr_err + (wq4 gt vhalf)
* Cycle 6: read column 0, expect 1
meas tran tsae5 when v(SAE)=$&vhalf rise=1 td=60.00n
meas tran tpre5 when v(SAE)=$&vpre rise=1 td=60.00n
meas tran bl5 find dbl0 at=$&tsae5
meas tran so5 find dso at=$&tpre5
meas tran dl5 find ddl at=$&tpre5
meas tran tl5 when v(SOB)=$&vpre fall=1 td=60.50n
meas tran dw5 min v(xdut.dl) from=60.40n to=61.40n
meas tran out5 find dso at=64.50n
let bls5 = 1*bl5*1e3
let sos5 = 1*so5*1e3
let dls5 = 1*dl5*1e3
let rat5 = sos5/dls5
let tr5 = (tl5-tsae5)*1e12
let rd_err = rd_err + (1*out5 lt 0.5*vpp)
echo "read3_c0_d1: bl_split_mv = $&bls5  so_split_mv = $&sos5  dl_split_mv = $&dls5  so_over_dl = $&rat5  t_resolve_ps = $&tr5  dl_win_min_v = $&dw5"
if bls5 lt bl_worst
  let bl_worst = bls5
end
if rat5 lt ratio_worst
  let ratio_worst = rat5
end
if tr5 gt tres_worst
  let tres_worst = tr5
end
if dw5 lt dlwin_worst
  let dlwin_worst = dw5
end
* Cycle 7: read column 1, expect 0
meas tran tsae6 when v(SAE)=$&vhalf rise=1 td=70.00n
meas tran tpre6 when v(SAE)=$&vpre rise=1 td=70.00n
meas tran bl6 find dbl1 at=$&tsae6
meas tran so6 find dso at=$&tpre6
meas tran dl6 find ddl at=$&tpre6
meas tran tl6 when v(SO)=$&vpre fall=1 td=70.50n
meas tran dw6 min v(xdut.dlb) from=70.40n to=71.40n
meas tran out6 find dso at=74.50n
let bls6 = -1*bl6*1e3
let sos6 = -1*so6*1e3
let dls6 = -1*dl6*1e3
let rat6 = sos6/dls6
let tr6 = (tl6-tsae6)*1e12
let rd_err = rd_err + (-1*out6 lt 0.5*vpp)
echo "read4_c1_d0: bl_split_mv = $&bls6  so_split_mv = $&sos6  dl_split_mv = $&dls6  so_over_dl = $&rat6  t_resolve_ps = $&tr6  dl_win_min_v = $&dw6"
if bls6 lt bl_worst
  let bl_worst = bls6
end
if rat6 lt ratio_worst
  let ratio_worst = rat6
end
if tr6 gt tres_worst
  let tres_worst = tr6
end
if dw6 lt dlwin_worst
  let dlwin_worst = dw6
end
* Cycle 8: write 1 to column 1; check Q of the accessed cell at 84.5 ns
meas tran wq7 find v(xa1_15.q) at=84.50n
let wr_err = wr_err + (wq7 lt vhalf)
* Cycle 9: read column 1, expect 1
meas tran tsae8 when v(SAE)=$&vhalf rise=1 td=90.00n
meas tran tpre8 when v(SAE)=$&vpre rise=1 td=90.00n
meas tran bl8 find dbl1 at=$&tsae8
meas tran so8 find dso at=$&tpre8
meas tran dl8 find ddl at=$&tpre8
meas tran tl8 when v(SOB)=$&vpre fall=1 td=90.50n
meas tran dw8 min v(xdut.dl) from=90.40n to=91.40n
meas tran out8 find dso at=94.50n
let bls8 = 1*bl8*1e3
let sos8 = 1*so8*1e3
let dls8 = 1*dl8*1e3
let rat8 = sos8/dls8
let tr8 = (tl8-tsae8)*1e12
let rd_err = rd_err + (1*out8 lt 0.5*vpp)
echo "read5_c1_d1: bl_split_mv = $&bls8  so_split_mv = $&sos8  dl_split_mv = $&dls8  so_over_dl = $&rat8  t_resolve_ps = $&tr8  dl_win_min_v = $&dw8"
if bls8 lt bl_worst
  let bl_worst = bls8
end
if rat8 lt ratio_worst
  let ratio_worst = rat8
end
if tr8 gt tres_worst
  let tres_worst = tr8
end
if dw8 lt dlwin_worst
  let dlwin_worst = dw8
end
* Cycle 10: write 0 to column 0; check Q of the accessed cell at 104.5 ns
meas tran wq9 find v(xa0_15.q) at=104.50n
let wr_err = wr_err + (wq9 gt vhalf)
* Cycle 11: read column 1, expect 1
meas tran tsae10 when v(SAE)=$&vhalf rise=1 td=110.00n
meas tran tpre10 when v(SAE)=$&vpre rise=1 td=110.00n
meas tran bl10 find dbl1 at=$&tsae10
meas tran so10 find dso at=$&tpre10
meas tran dl10 find ddl at=$&tpre10
meas tran tl10 when v(SOB)=$&vpre fall=1 td=110.50n
meas tran dw10 min v(xdut.dl) from=110.40n to=111.40n
meas tran out10 find dso at=114.50n
let bls10 = 1*bl10*1e3
let sos10 = 1*so10*1e3
let dls10 = 1*dl10*1e3
let rat10 = sos10/dls10
let tr10 = (tl10-tsae10)*1e12
let rd_err = rd_err + (1*out10 lt 0.5*vpp)
echo "read6_c1_d1: bl_split_mv = $&bls10  so_split_mv = $&sos10  dl_split_mv = $&dls10  so_over_dl = $&rat10  t_resolve_ps = $&tr10  dl_win_min_v = $&dw10"
if bls10 lt bl_worst
  let bl_worst = bls10
end
if rat10 lt ratio_worst
  let ratio_worst = rat10
end
if tr10 gt tres_worst
  let tres_worst = tr10
end
if dw10 lt dlwin_worst
  let dlwin_worst = dw10
end
* Cycle 12: read column 0, expect 0
meas tran tsae11 when v(SAE)=$&vhalf rise=1 td=120.00n
meas tran tpre11 when v(SAE)=$&vpre rise=1 td=120.00n
meas tran bl11 find dbl0 at=$&tsae11
meas tran so11 find dso at=$&tpre11
meas tran dl11 find ddl at=$&tpre11
meas tran tl11 when v(SO)=$&vpre fall=1 td=120.50n
meas tran dw11 min v(xdut.dlb) from=120.40n to=121.40n
meas tran out11 find dso at=124.50n
let bls11 = -1*bl11*1e3
let sos11 = -1*so11*1e3
let dls11 = -1*dl11*1e3
let rat11 = sos11/dls11
let tr11 = (tl11-tsae11)*1e12
let rd_err = rd_err + (-1*out11 lt 0.5*vpp)
echo "read7_c0_d0: bl_split_mv = $&bls11  so_split_mv = $&sos11  dl_split_mv = $&dls11  so_over_dl = $&rat11  t_resolve_ps = $&tr11  dl_win_min_v = $&dw11"
if bls11 lt bl_worst
  let bl_worst = bls11
end
if rat11 lt ratio_worst
  let ratio_worst = rat11
end
if tr11 gt tres_worst
  let tres_worst = tr11
end
if dw11 lt dlwin_worst
  let dlwin_worst = dw11
end
* Worst over the reads
echo "bl_split_mv = $&bl_worst"
echo "so_over_dl_min = $&ratio_worst"
echo "t_resolve_ps = $&tres_worst"
echo "dl_win_min_v = $&dlwin_worst"
echo "read_errors = $&rd_err"
echo "write_errors = $&wr_err"
echo "reads = 7"
.endc
.end
