* ==================================================================================================
* sa_offset.sp: signed offset of the slice's amplifier, one run
* ==================================================================================================
* Mismatch is kept across alterparam and reset (signoff), so the search below sees one sample.

* --------------------------------------------------------------------------------------------------
* Supplies and injection scale
* --------------------------------------------------------------------------------------------------
* VDDP a 40 mV header drop under VDD; xs the requested split in mV, ainj the step in V a requested mV
.param vdrop=0.04
.param vp={vdd-vdrop}
.param xs=0
.param ainj=0.012
VDD  VDD  0 {vdd}
VDDP VDDP 0 {vp}
VSS VSS 0 0

* --------------------------------------------------------------------------------------------------
* Controls
* --------------------------------------------------------------------------------------------------
* The contract's tt timing from CLKP rise at 0 ns; the decision SO-SOB is read at 1.6 ns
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

* Release at 0.4 ns; SAE at about 1.0 ns (buffer input 0.92 ns); SEL0 off 0.25 ns after SAE, as
* the control does
V_PRE0_N IN_PRE0_N 0 PWL(0 0 0.40n 0 0.50n {vp})
V_PRE1_N IN_PRE1_N 0 0
V_PRED_N IN_PRED_N 0 PWL(0 0 0.40n 0 0.50n {vp})
V_SEL0   IN_SEL0   0 PWL(0 0 0.40n 0 0.50n {vp} 1.25n {vp} 1.35n 0)
V_SEL0_N IN_SEL0_N 0 PWL(0 {vp} 0.40n {vp} 0.50n 0 1.25n 0 1.35n {vp})
V_SEL1 IN_SEL1 0 0
V_SEL1_N IN_SEL1_N 0 {vp}
V_SAE    IN_SAE    0 PWL(0 0 0.92n 0 1.02n {vp})
V_WDEN IN_WDEN 0 0
V_D    IN_D    0 0

* --------------------------------------------------------------------------------------------------
* Split injection
* --------------------------------------------------------------------------------------------------
* Outside the slice: 0.6-0.7 ns, the source on the line that must fall steps down by ainj V a requested
* mV through a 3.4 fF MIM capacitor, so the line falls as in a read; xs > 0 lowers BLB0 (a 1), xs < 0
* BL0 (a 0). The split is measured at SAE's 50 % point, so the scale needs no calibration.
VINJ  INJ  0 PWL(0 0 0.60n 0 0.70n {-ainj*max(-xs,0)})
VINJB INJB 0 PWL(0 0 0.60n 0 0.70n {-ainj*max(xs,0)})
XCI  BL0  INJ  cap_cmim w=1.5u l=1.5u
XCIB BLB0 INJB cap_cmim w=1.5u l=1.5u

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
* 16 cells a column, word lines at VSS; the drawn cells carry their own wire (their extraction).
* Column 1 unselected and clamped
XA0_0  BL0 BLB0 VSS VDD VSS bitcell
XA0_1  BL0 BLB0 VSS VDD VSS bitcell
XA0_2  BL0 BLB0 VSS VDD VSS bitcell
XA0_3  BL0 BLB0 VSS VDD VSS bitcell
XA0_4  BL0 BLB0 VSS VDD VSS bitcell
XA0_5  BL0 BLB0 VSS VDD VSS bitcell
XA0_6  BL0 BLB0 VSS VDD VSS bitcell
XA0_7  BL0 BLB0 VSS VDD VSS bitcell
XA0_8  BL0 BLB0 VSS VDD VSS bitcell
XA0_9  BL0 BLB0 VSS VDD VSS bitcell
XA0_10 BL0 BLB0 VSS VDD VSS bitcell
XA0_11 BL0 BLB0 VSS VDD VSS bitcell
XA0_12 BL0 BLB0 VSS VDD VSS bitcell
XA0_13 BL0 BLB0 VSS VDD VSS bitcell
XA0_14 BL0 BLB0 VSS VDD VSS bitcell
XA0_15 BL0 BLB0 VSS VDD VSS bitcell
XA1_0  BL1 BLB1 VSS VDD VSS bitcell
XA1_1  BL1 BLB1 VSS VDD VSS bitcell
XA1_2  BL1 BLB1 VSS VDD VSS bitcell
XA1_3  BL1 BLB1 VSS VDD VSS bitcell
XA1_4  BL1 BLB1 VSS VDD VSS bitcell
XA1_5  BL1 BLB1 VSS VDD VSS bitcell
XA1_6  BL1 BLB1 VSS VDD VSS bitcell
XA1_7  BL1 BLB1 VSS VDD VSS bitcell
XA1_8  BL1 BLB1 VSS VDD VSS bitcell
XA1_9  BL1 BLB1 VSS VDD VSS bitcell
XA1_10 BL1 BLB1 VSS VDD VSS bitcell
XA1_11 BL1 BLB1 VSS VDD VSS bitcell
XA1_12 BL1 BLB1 VSS VDD VSS bitcell
XA1_13 BL1 BLB1 VSS VDD VSS bitcell
XA1_14 BL1 BLB1 VSS VDD VSS bitcell
XA1_15 BL1 BLB1 VSS VDD VSS bitcell

* --------------------------------------------------------------------------------------------------
* Stored data
* --------------------------------------------------------------------------------------------------
* Alternating by row
.ic v(xa0_0.q)=0 v(xa0_0.qb)={vdd}
.ic v(xa0_1.q)={vdd} v(xa0_1.qb)=0
.ic v(xa0_2.q)=0 v(xa0_2.qb)={vdd}
.ic v(xa0_3.q)={vdd} v(xa0_3.qb)=0
.ic v(xa0_4.q)=0 v(xa0_4.qb)={vdd}
.ic v(xa0_5.q)={vdd} v(xa0_5.qb)=0
.ic v(xa0_6.q)=0 v(xa0_6.qb)={vdd}
.ic v(xa0_7.q)={vdd} v(xa0_7.qb)=0
.ic v(xa0_8.q)=0 v(xa0_8.qb)={vdd}
.ic v(xa0_9.q)={vdd} v(xa0_9.qb)=0
.ic v(xa0_10.q)=0 v(xa0_10.qb)={vdd}
.ic v(xa0_11.q)={vdd} v(xa0_11.qb)=0
.ic v(xa0_12.q)=0 v(xa0_12.qb)={vdd}
.ic v(xa0_13.q)={vdd} v(xa0_13.qb)=0
.ic v(xa0_14.q)=0 v(xa0_14.qb)={vdd}
.ic v(xa0_15.q)={vdd} v(xa0_15.qb)=0
.ic v(xa1_0.q)=0 v(xa1_0.qb)={vdd}
.ic v(xa1_1.q)={vdd} v(xa1_1.qb)=0
.ic v(xa1_2.q)=0 v(xa1_2.qb)={vdd}
.ic v(xa1_3.q)={vdd} v(xa1_3.qb)=0
.ic v(xa1_4.q)=0 v(xa1_4.qb)={vdd}
.ic v(xa1_5.q)={vdd} v(xa1_5.qb)=0
.ic v(xa1_6.q)=0 v(xa1_6.qb)={vdd}
.ic v(xa1_7.q)={vdd} v(xa1_7.qb)=0
.ic v(xa1_8.q)=0 v(xa1_8.qb)={vdd}
.ic v(xa1_9.q)={vdd} v(xa1_9.qb)=0
.ic v(xa1_10.q)=0 v(xa1_10.qb)={vdd}
.ic v(xa1_11.q)={vdd} v(xa1_11.qb)=0
.ic v(xa1_12.q)=0 v(xa1_12.qb)={vdd}
.ic v(xa1_13.q)={vdd} v(xa1_13.qb)=0
.ic v(xa1_14.q)=0 v(xa1_14.qb)={vdd}
.ic v(xa1_15.q)={vdd} v(xa1_15.qb)=0

* --------------------------------------------------------------------------------------------------
* Search
* --------------------------------------------------------------------------------------------------
.save v(BL0) v(BLB0) v(SO) v(SOB) v(SAE)

.control
set num_threads=1
let c_vh = 0
let c_xlo = -80
let c_xhi = 80
let c_dlo = 0
let c_dhi = 0
let c_x = 0
let c_dec = 0
let c_spl = 0
let c_k = 0
let c_bad = 0
let c_res = 0

* Ends of the bracket
* xs = -80 and +80 (about -86 and +86 mV of split at tt) must decide 0 and 1, each resolved to over
* half of VDDP. Loop state lives in the const plot and each run's measures in its own fresh plot, so a
* failed measure is an ngspice error, which voids the run, never an old value.
let c_x = c_xlo
  setplot const
  alterparam xs = $&c_x
  reset
  tran 10p 1.65n
  let vh = v(SO)[0]/2
  meas tran tsae when v(SAE)=$&vh rise=1
  let dbl = v(BL0)-v(BLB0)
  meas tran spl find dbl at=$&tsae
  meas tran dso find v(SO) at=1.6n
  meas tran dsob find v(SOB) at=1.6n
  set t_spl = "$&spl"
  set t_dec = "$&dso"
  set t_decb = "$&dsob"
  set t_vh = "$&vh"
  setplot const
  destroy all
  let c_spl = $t_spl*1e3
  let c_dec = ($t_dec - $t_decb) gt 0
  let c_res = abs($t_dec - $t_decb) gt $t_vh
let c_dlo = c_dec
let c_bad = c_bad + (c_res eq 0)
let c_x = c_xhi
  setplot const
  alterparam xs = $&c_x
  reset
  tran 10p 1.65n
  let vh = v(SO)[0]/2
  meas tran tsae when v(SAE)=$&vh rise=1
  let dbl = v(BL0)-v(BLB0)
  meas tran spl find dbl at=$&tsae
  meas tran dso find v(SO) at=1.6n
  meas tran dsob find v(SOB) at=1.6n
  set t_spl = "$&spl"
  set t_dec = "$&dso"
  set t_decb = "$&dsob"
  set t_vh = "$&vh"
  setplot const
  destroy all
  let c_spl = $t_spl*1e3
  let c_dec = ($t_dec - $t_decb) gt 0
  let c_res = abs($t_dec - $t_decb) gt $t_vh
let c_dhi = c_dec
let c_bad = c_bad + (c_res eq 0)
let c_bad = c_bad + (c_dlo ne 0) + (c_dhi ne 1)

* Bisection: 8 steps, 0.6 mV
let c_k = 0
while c_k lt 8
  let c_x = (c_xlo + c_xhi)/2
  setplot const
  alterparam xs = $&c_x
  reset
  tran 10p 1.65n
  let vh = v(SO)[0]/2
  meas tran tsae when v(SAE)=$&vh rise=1
  let dbl = v(BL0)-v(BLB0)
  meas tran spl find dbl at=$&tsae
  meas tran dso find v(SO) at=1.6n
  meas tran dsob find v(SOB) at=1.6n
  set t_spl = "$&spl"
  set t_dec = "$&dso"
  set t_decb = "$&dsob"
  set t_vh = "$&vh"
  setplot const
  destroy all
  let c_spl = $t_spl*1e3
  let c_dec = ($t_dec - $t_decb) gt 0
  let c_res = abs($t_dec - $t_decb) gt $t_vh
  if c_dec eq 1
    let c_xhi = c_x
  else
    let c_xlo = c_x
  end
  let c_k = c_k + 1
end

* Last run at the midpoint: its own measured split is the figure
let c_x = (c_xlo + c_xhi)/2
  setplot const
  alterparam xs = $&c_x
  reset
  tran 10p 1.65n
  let vh = v(SO)[0]/2
  meas tran tsae when v(SAE)=$&vh rise=1
  let dbl = v(BL0)-v(BLB0)
  meas tran spl find dbl at=$&tsae
  meas tran dso find v(SO) at=1.6n
  meas tran dsob find v(SOB) at=1.6n
  set t_spl = "$&spl"
  set t_dec = "$&dso"
  set t_decb = "$&dsob"
  set t_vh = "$&vh"
  setplot const
  destroy all
  let c_spl = $t_spl*1e3
  let c_dec = ($t_dec - $t_decb) gt 0
  let c_res = abs($t_dec - $t_decb) gt $t_vh

* Offset: the split at which the amplifier balances, positive when it needs BL above BLB to read a 1
* Undecided ends print no figure, so the run fails.
echo "search bracket, requested mV: $&c_xlo to $&c_xhi"
if c_bad ne 0
  echo "Error: the ends of the search range did not decide 0 and 1 (offset out of range or amplifier unresolved); no offset printed"
else
  echo "offset_mv = $&c_spl"
end
.endc
.end
