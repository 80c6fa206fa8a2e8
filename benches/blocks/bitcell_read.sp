* ==================================================================================================
* bitcell_read.sp: read current and read stability of the bit cell
* ==================================================================================================
* Word-line buffers on VDD, not VDDP (up to 60 mV lower): the harder case for read stability.

* --------------------------------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------------------------------
VDD VDD 0 {vdd}
VSS VSS 0 0

* --------------------------------------------------------------------------------------------------
* Read current
* --------------------------------------------------------------------------------------------------
* A cell storing 0, BL held at VDD, WL high from 0.5 ns
VBL1  BL1  0 {vdd}
VBLB1 BLB1 0 {vdd}
VWLI1 WLI1 0 PWL(0 0 0.5n 0 0.6n {vdd})
XBW1 WL1 WLI1 VDD VSS sg13g2_buf_8
X1 BL1 BLB1 WL1 VDD VSS bitcell

* --------------------------------------------------------------------------------------------------
* Read stability
* --------------------------------------------------------------------------------------------------
* Cells storing 0 and 1, both bit lines held at VDD (harder than a floating precharged line), and a
* 2 ns WL pulse
VBL2  BL2  0 {vdd}
VBLB2 BLB2 0 {vdd}
VWLI2 WLI2 0 PULSE(0 {vdd} 0.5n 100p 100p 2n 20n)
XBW2 WL2 WLI2 VDD VSS sg13g2_buf_8
X2 BL2 BLB2 WL2 VDD VSS bitcell
X3 BL2 BLB2 WL2 VDD VSS bitcell

* --------------------------------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------------------------------
.ic v(x1.q)=0 v(x1.qb)={vdd} v(x2.q)=0 v(x2.qb)={vdd} v(x3.q)={vdd} v(x3.qb)=0
.save i(VBL1) v(WL1) v(WL2) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb)

.control
set num_threads=1
tran 10p 4n uic
* Read current into BL at 1.5 ns
meas tran ird FIND i(VBL1) AT=1.5n
let i_read_ua = -1e6*ird
echo "i_read_ua = $&i_read_ua"
* Highest bump of a stored 0 during the pulse
meas tran bump0 MAX v(x2.q) FROM=0.5n TO=2.8n
meas tran bump1 MAX v(x3.qb) FROM=0.5n TO=2.8n
let bump_mv = 1000*max(bump0, bump1)
echo "read_bump_mv = $&bump_mv"
* Final Q-QB of each cell
meas tran q2 FIND v(x2.q) AT=3.9n
meas tran qb2 FIND v(x2.qb) AT=3.9n
meas tran q3 FIND v(x3.q) AT=3.9n
meas tran qb3 FIND v(x3.qb) AT=3.9n
* Stored 0 in X2: QB - Q must stay positive; stored 1 in X3: Q - QB
let m0 = qb2 - q2
let m1 = q3 - qb3
let hold_min_v = min(m0, m1)
echo "hold_min_v = $&hold_min_v"
let flips = (m0 lt 0) + (m1 lt 0)
echo "read_flips = $&flips"
.endc
.end
