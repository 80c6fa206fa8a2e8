* ==================================================================================================
* out_latch.sp: SR output latch and isolation, SAS to Q
* ==================================================================================================

* --------------------------------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------------------------------
.param vdd=1.2
VDD VDD 0 {vdd}
* VDDP a 40 mV header drop under VDD
VDDP VDDP 0 {vdd-0.04}

* --------------------------------------------------------------------------------------------------
* Stimulus
* --------------------------------------------------------------------------------------------------
* SO/SOB from kit buffers on VDDP as from a resolved MPSA (precharged high, one side falls), SAS with
* 100 ps source edges, PD through a kit buffer on VDD.
* Reads of a 1 at 2 ns and a 0 at 12 ns; 20-24 ns SOB then SO pulse low with SAS low (Q holds 0);
* a 1 again at 32 ns; 40-44 ns SO then SOB pulse low (Q holds 1); PD rises at 47 ns (Q goes to 0).
VSO SOS 0 PWL(0 {vdd} 11.95n {vdd} 12.05n 0 16.15n 0 16.25n {vdd} 23.45n {vdd} 23.55n 0 24.45n 0 24.55n {vdd} 39.95n {vdd} 40.05n 0 40.95n 0 41.05n {vdd})
VSOB SOBS 0 PWL(0 {vdd} 1.95n {vdd} 2.05n 0 6.15n 0 6.25n {vdd} 19.95n {vdd} 20.05n 0 20.95n 0 21.05n {vdd} 31.95n {vdd} 32.05n 0 36.15n 0 36.25n {vdd} 42.95n {vdd} 43.05n 0 43.95n 0 44.05n {vdd})
VSAS SASS 0 PWL(0 0 2.25n 0 2.35n {vdd} 5.95n {vdd} 6.05n 0 12.25n 0 12.35n {vdd} 15.95n {vdd} 16.05n 0 32.25n 0 32.35n {vdd} 35.95n {vdd} 36.05n 0)
VPD PDS 0 PWL(0 0 46.95n 0 47.05n {vdd})
XBSO  SO  SOS  VDDP 0 sg13g2_buf_2
XBSOB SOB SOBS VDDP 0 sg13g2_buf_2
XBSAS SAS SASS VDDP 0 sg13g2_buf_2
XBPD  PD  PDS  VDD  0 sg13g2_buf_2
XCSAS SAS 0 cparasitic c=30f  ; SAS wire across eight slices

* --------------------------------------------------------------------------------------------------
* Latch, isolation and load
* --------------------------------------------------------------------------------------------------
XL SO SOB SAS QIB VDDP 0 outlatch
XI QIB PD Q VDD 0 iso
XCQ Q 0 cparasitic c=20f                ; output wire
XR RQ RQN 0 Q VDD VDD 0 sg13g2_dfrbp_1  ; kit register input as Q's load (clock held low)

* --------------------------------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------------------------------
* Defined start: data 0 (QIB high, Q low) before the first read of a 1
.ic v(QIB)={vdd-0.04} v(xl.QI)=0
.save v(VDD) v(VDDP) v(SAS) v(Q) v(QIB) v(SO) v(SOB)
.control
set num_threads=1
tran 20p 50n
* SAS to Q, QIB: both edges
let vh = v(VDDP)[0]/2
let vq = v(VDD)[0]/2
meas tran ts1 when v(SAS)=$&vh rise=1
meas tran tq1 when v(Q)=$&vq rise=1 td=2n
let t_sas_q_rise_ns = (tq1 - ts1)*1e9
echo "t_sas_q_rise_ns = $&t_sas_q_rise_ns"
meas tran ts2 when v(SAS)=$&vh rise=2
meas tran tq2 when v(Q)=$&vq fall=1 td=10n
let t_sas_q_fall_ns = (tq2 - ts2)*1e9
echo "t_sas_q_fall_ns = $&t_sas_q_fall_ns"
meas tran tqb1 when v(QIB)=$&vh fall=1 td=2n
let t_sas_qib_fall_ns = (tqb1 - ts1)*1e9
echo "t_sas_qib_fall_ns = $&t_sas_qib_fall_ns"
meas tran tqb2 when v(QIB)=$&vh rise=1 td=10n
let t_sas_qib_rise_ns = (tqb2 - ts2)*1e9
echo "t_sas_qib_rise_ns = $&t_sas_qib_rise_ns"
* Hold while SAS is low, and power-down
meas tran q0max max v(Q) from=17n to=31n
let hold_q0_max_mv = q0max*1000
echo "hold_q0_max_mv = $&hold_q0_max_mv"
meas tran q1min min v(Q) from=37n to=46.9n
let hold_q1_min_mv = q1min*1000
echo "hold_q1_min_mv = $&hold_q1_min_mv"
meas tran qpd find v(Q) at=49.5n
let q_pd_mv = qpd*1000
echo "q_pd_mv = $&q_pd_mv"
.endc
.end
