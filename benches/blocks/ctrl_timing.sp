* ==================================================================================================
* ctrl_timing.sp: clock gate, input flops and control over four cycles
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
* PWL sources with 100 ps edges through kit buffers. Edges at 1 ns (idle), 11 ns read A0=0, 21 ns
* write A0=0, 31 ns read A0=1, 41 ns idle (CE=0, A0 back to 0); CE, WE and A0 change 150 ps after CLK
* rise, as from the framer's flops.
VCLK CLKS 0 PWL(0 0 0.95n 0 1.05n {vdd} 5.95n {vdd} 6.05n 0 10.95n 0 11.05n {vdd} 15.95n {vdd} 16.05n 0 20.95n 0 21.05n {vdd} 25.95n {vdd} 26.05n 0 30.95n 0 31.05n {vdd} 35.95n {vdd} 36.05n 0 40.95n 0 41.05n {vdd} 45.95n {vdd} 46.05n 0)
VWLOFF WLOFFS 0 0
VCE CES 0 PWL(0 0 1.10n 0 1.20n {vdd} 31.10n {vdd} 31.20n 0)
VWE WES 0 PWL(0 0 11.10n 0 11.20n {vdd} 21.10n {vdd} 21.20n 0)
VA0 A0S 0 PWL(0 0 21.10n 0 21.20n {vdd} 31.10n {vdd} 31.20n 0)
XBC  CLK   CLKS   VDD 0 sg13g2_buf_2
XBW  WLOFF WLOFFS VDD 0 sg13g2_buf_2
XBCE CE    CES    VDD 0 sg13g2_buf_2
XBWE WE    WES    VDD 0 sg13g2_buf_2
XBA0 A0    A0S    VDD 0 sg13g2_buf_2

* --------------------------------------------------------------------------------------------------
* Clock gate and input flops
* --------------------------------------------------------------------------------------------------
* CLKP carries three real flops (CE, WE, A0) and 35 fF for 12 more clock pins (about 2.5 fF each) and
* wire: about 45 fF in all.
XG CLK WLOFF CLKP VDD 0 clkgate
XCCK CLKP 0 cparasitic c=35f  ; 12 more flop clock pins and the periphery clock wire
XFCE CLKP CE CER VDDP 0 inflop
XFWE CLKP WE WER VDDP 0 inflop
XFA0 CLKP A0 A0R VDDP 0 inflop
XCCE CER 0 cparasitic c=5f    ; flop to control wire
XCWE WER 0 cparasitic c=5f
XCA0 A0R 0 cparasitic c=5f

* --------------------------------------------------------------------------------------------------
* Control and the loads of eight slices
* --------------------------------------------------------------------------------------------------
XCTL CLKP CER WER A0R WLEN PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N SAE SAS WDEN VDDP 0 control
XLPRE0_N PRE0_N 0 cparasitic c=40f  ; eight slices and wire
XLPRE1_N PRE1_N 0 cparasitic c=40f  ; eight slices and wire
XLPRED_N PRED_N 0 cparasitic c=40f  ; eight slices and wire
XLSEL0   SEL0   0 cparasitic c=30f  ; eight slices and wire
XLSEL0_N SEL0_N 0 cparasitic c=30f  ; eight slices and wire
XLSEL1   SEL1   0 cparasitic c=30f  ; eight slices and wire
XLSEL1_N SEL1_N 0 cparasitic c=30f  ; eight slices and wire
XLSAE    SAE    0 cparasitic c=40f  ; eight slices and wire
XLSAS    SAS    0 cparasitic c=30f  ; eight slices and wire
XLWDEN   WDEN   0 cparasitic c=30f  ; eight slices and wire
XLWLEN   WLEN   0 cparasitic c=30f  ; eight slices and wire

* --------------------------------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------------------------------
* Times in ns from the cycle's CLKP rise; returns from its CLKP fall
.save v(VDD) v(VDDP) v(CLK) v(CLKP) v(CER) v(WER) v(A0R) v(xctl.T1) v(PRE0_N) v(PRE1_N) v(PRED_N) v(SEL0) v(SEL0_N) v(SEL1) v(SEL1_N) v(SAE) v(SAS) v(WDEN) v(WLEN)
.control
set num_threads=1
tran 20p 51n
let vh = v(VDDP)[0]/2
let vc = v(VDD)[0]/2
* CLK and CLKP edges of each cycle: c1 read0, c2 write0, c3 read1, c4 idle
meas tran tr1 when v(CLKP)=$&vc rise=1 td=10.5n
meas tran tf1 when v(CLKP)=$&vc fall=1 td=15.5n
meas tran tr2 when v(CLKP)=$&vc rise=1 td=20.5n
meas tran tf2 when v(CLKP)=$&vc fall=1 td=25.5n
meas tran tr3 when v(CLKP)=$&vc rise=1 td=30.5n
meas tran tf3 when v(CLKP)=$&vc fall=1 td=35.5n
meas tran tr4 when v(CLKP)=$&vc rise=1 td=40.5n
meas tran tf4 when v(CLKP)=$&vc fall=1 td=45.5n
meas tran tclk1 when v(CLK)=$&vc rise=1 td=10.5n
let t_clkgate_ns = (tr1 - tclk1)*1e9
echo "t_clkgate_ns = $&t_clkgate_ns"
* Flop clock-to-Q and the T1 gating delay
meas tran m_c1_tcq_cer_ns when v(CER)=$&vh rise=1 td=10.5n
let c1_tcq_cer_ns = (m_c1_tcq_cer_ns - tr1)*1e9
echo "c1_tcq_cer_ns = $&c1_tcq_cer_ns"
meas tran m_c2_tcq_wer_ns when v(WER)=$&vh rise=1 td=20.5n
let c2_tcq_wer_ns = (m_c2_tcq_wer_ns - tr2)*1e9
echo "c2_tcq_wer_ns = $&c2_tcq_wer_ns"
meas tran m_c3_tcq_wer_ns when v(WER)=$&vh fall=1 td=30.5n
let c3_tcq_wer_ns = (m_c3_tcq_wer_ns - tr3)*1e9
echo "c3_tcq_wer_ns = $&c3_tcq_wer_ns"
meas tran m_c3_tcq_a0r_ns when v(A0R)=$&vh rise=1 td=30.5n
let c3_tcq_a0r_ns = (m_c3_tcq_a0r_ns - tr3)*1e9
echo "c3_tcq_a0r_ns = $&c3_tcq_a0r_ns"
meas tran m_c4_tcq_cer_ns when v(CER)=$&vh fall=1 td=40.5n
let c4_tcq_cer_ns = (m_c4_tcq_cer_ns - tr4)*1e9
echo "c4_tcq_cer_ns = $&c4_tcq_cer_ns"
meas tran m_c4_tcq_a0r_ns when v(A0R)=$&vh fall=1 td=40.5n
let c4_tcq_a0r_ns = (m_c4_tcq_a0r_ns - tr4)*1e9
echo "c4_tcq_a0r_ns = $&c4_tcq_a0r_ns"
meas tran m_c1_t1_ns when v(xctl.T1)=$&vh rise=1 td=10.5n
let c1_t1_ns = (m_c1_t1_ns - tr1)*1e9
echo "c1_t1_ns = $&c1_t1_ns"
let tcqmax = max(c1_tcq_cer_ns, c2_tcq_wer_ns)
let tcqmax = max(tcqmax, c3_tcq_wer_ns)
let tcqmax = max(tcqmax, c3_tcq_a0r_ns)
let tcqmax = max(tcqmax, c4_tcq_cer_ns)
let tcqmax = max(tcqmax, c4_tcq_a0r_ns)
let t1_over_tcq = c1_t1_ns/tcqmax
echo "tcq_max_ns = $&tcqmax"
echo "t1_over_tcq = $&t1_over_tcq"
* Cycle 1: read, column 0
meas tran m_rd0_pre0_rise_ns when v(PRE0_N)=$&vh rise=1 td=10.5n
let rd0_pre0_rise_ns = (m_rd0_pre0_rise_ns - tr1)*1e9
echo "rd0_pre0_rise_ns = $&rd0_pre0_rise_ns"
meas tran m_rd0_pred_rise_ns when v(PRED_N)=$&vh rise=1 td=10.5n
let rd0_pred_rise_ns = (m_rd0_pred_rise_ns - tr1)*1e9
echo "rd0_pred_rise_ns = $&rd0_pred_rise_ns"
meas tran m_rd0_sel0_rise_ns when v(SEL0)=$&vh rise=1 td=10.5n
let rd0_sel0_rise_ns = (m_rd0_sel0_rise_ns - tr1)*1e9
echo "rd0_sel0_rise_ns = $&rd0_sel0_rise_ns"
meas tran m_rd0_sel0n_fall_ns when v(SEL0_N)=$&vh fall=1 td=10.5n
let rd0_sel0n_fall_ns = (m_rd0_sel0n_fall_ns - tr1)*1e9
echo "rd0_sel0n_fall_ns = $&rd0_sel0n_fall_ns"
meas tran m_rd0_wlen_rise_ns when v(WLEN)=$&vh rise=1 td=10.5n
let rd0_wlen_rise_ns = (m_rd0_wlen_rise_ns - tr1)*1e9
echo "rd0_wlen_rise_ns = $&rd0_wlen_rise_ns"
meas tran m_rd0_sae_rise_ns when v(SAE)=$&vh rise=1 td=10.5n
let rd0_sae_rise_ns = (m_rd0_sae_rise_ns - tr1)*1e9
echo "rd0_sae_rise_ns = $&rd0_sae_rise_ns"
meas tran m_rd0_sas_rise_ns when v(SAS)=$&vh rise=1 td=10.5n
let rd0_sas_rise_ns = (m_rd0_sas_rise_ns - tr1)*1e9
echo "rd0_sas_rise_ns = $&rd0_sas_rise_ns"
meas tran m_rd0_wlen_fall_ns when v(WLEN)=$&vh fall=1 td=10.5n
let rd0_wlen_fall_ns = (m_rd0_wlen_fall_ns - tr1)*1e9
echo "rd0_wlen_fall_ns = $&rd0_wlen_fall_ns"
meas tran m_rd0_sel0_fall_ns when v(SEL0)=$&vh fall=1 td=10.5n
let rd0_sel0_fall_ns = (m_rd0_sel0_fall_ns - tr1)*1e9
echo "rd0_sel0_fall_ns = $&rd0_sel0_fall_ns"
meas tran m_rd0_ret_sas_ns when v(SAS)=$&vh fall=1 td=15.5n
let rd0_ret_sas_ns = (m_rd0_ret_sas_ns - tf1)*1e9
echo "rd0_ret_sas_ns = $&rd0_ret_sas_ns"
meas tran m_rd0_ret_sae_ns when v(SAE)=$&vh fall=1 td=15.5n
let rd0_ret_sae_ns = (m_rd0_ret_sae_ns - tf1)*1e9
echo "rd0_ret_sae_ns = $&rd0_ret_sae_ns"
meas tran m_rd0_ret_pre0_ns when v(PRE0_N)=$&vh fall=1 td=15.5n
let rd0_ret_pre0_ns = (m_rd0_ret_pre0_ns - tf1)*1e9
echo "rd0_ret_pre0_ns = $&rd0_ret_pre0_ns"
meas tran m_rd0_ret_pred_ns when v(PRED_N)=$&vh fall=1 td=15.5n
let rd0_ret_pred_ns = (m_rd0_ret_pred_ns - tf1)*1e9
echo "rd0_ret_pred_ns = $&rd0_ret_pred_ns"
meas tran rd0_pre1_peak_mv_v max v(PRE1_N) from=10.5n to=20.4n
let rd0_pre1_peak_mv = rd0_pre1_peak_mv_v*1000
echo "rd0_pre1_peak_mv = $&rd0_pre1_peak_mv"
meas tran rd0_sel1_peak_mv_v max v(SEL1) from=10.5n to=20.4n
let rd0_sel1_peak_mv = rd0_sel1_peak_mv_v*1000
echo "rd0_sel1_peak_mv = $&rd0_sel1_peak_mv"
meas tran rd0_wden_peak_mv_v max v(WDEN) from=10.5n to=20.4n
let rd0_wden_peak_mv = rd0_wden_peak_mv_v*1000
echo "rd0_wden_peak_mv = $&rd0_wden_peak_mv"
* Cycle 2: write, column 0
meas tran m_wr0_pre0_rise_ns when v(PRE0_N)=$&vh rise=1 td=20.5n
let wr0_pre0_rise_ns = (m_wr0_pre0_rise_ns - tr2)*1e9
echo "wr0_pre0_rise_ns = $&wr0_pre0_rise_ns"
meas tran m_wr0_sel0_rise_ns when v(SEL0)=$&vh rise=1 td=20.5n
let wr0_sel0_rise_ns = (m_wr0_sel0_rise_ns - tr2)*1e9
echo "wr0_sel0_rise_ns = $&wr0_sel0_rise_ns"
meas tran m_wr0_wden_rise_ns when v(WDEN)=$&vh rise=1 td=20.5n
let wr0_wden_rise_ns = (m_wr0_wden_rise_ns - tr2)*1e9
echo "wr0_wden_rise_ns = $&wr0_wden_rise_ns"
meas tran m_wr0_wlen_rise_ns when v(WLEN)=$&vh rise=1 td=20.5n
let wr0_wlen_rise_ns = (m_wr0_wlen_rise_ns - tr2)*1e9
echo "wr0_wlen_rise_ns = $&wr0_wlen_rise_ns"
meas tran m_wr0_wlen_fall_ns when v(WLEN)=$&vh fall=1 td=20.5n
let wr0_wlen_fall_ns = (m_wr0_wlen_fall_ns - tr2)*1e9
echo "wr0_wlen_fall_ns = $&wr0_wlen_fall_ns"
meas tran m_wr0_wden_fall_ns when v(WDEN)=$&vh fall=1 td=20.5n
let wr0_wden_fall_ns = (m_wr0_wden_fall_ns - tr2)*1e9
echo "wr0_wden_fall_ns = $&wr0_wden_fall_ns"
let wr0_wlen_pulse_ns = wr0_wlen_fall_ns - wr0_wlen_rise_ns
echo "wr0_wlen_pulse_ns = $&wr0_wlen_pulse_ns"
let wr0_wden_after_wlen_ns = wr0_wden_fall_ns - wr0_wlen_fall_ns
echo "wr0_wden_after_wlen_ns = $&wr0_wden_after_wlen_ns"
meas tran m_wr0_ret_sel0_ns when v(SEL0)=$&vh fall=1 td=25.5n
let wr0_ret_sel0_ns = (m_wr0_ret_sel0_ns - tf2)*1e9
echo "wr0_ret_sel0_ns = $&wr0_ret_sel0_ns"
meas tran m_wr0_ret_pre0_ns when v(PRE0_N)=$&vh fall=1 td=25.5n
let wr0_ret_pre0_ns = (m_wr0_ret_pre0_ns - tf2)*1e9
echo "wr0_ret_pre0_ns = $&wr0_ret_pre0_ns"
meas tran wr0_pre1_peak_mv_v max v(PRE1_N) from=20.5n to=30.4n
let wr0_pre1_peak_mv = wr0_pre1_peak_mv_v*1000
echo "wr0_pre1_peak_mv = $&wr0_pre1_peak_mv"
meas tran wr0_sel1_peak_mv_v max v(SEL1) from=20.5n to=30.4n
let wr0_sel1_peak_mv = wr0_sel1_peak_mv_v*1000
echo "wr0_sel1_peak_mv = $&wr0_sel1_peak_mv"
meas tran wr0_sae_peak_mv_v max v(SAE) from=20.5n to=30.4n
let wr0_sae_peak_mv = wr0_sae_peak_mv_v*1000
echo "wr0_sae_peak_mv = $&wr0_sae_peak_mv"
meas tran wr0_sas_peak_mv_v max v(SAS) from=20.5n to=30.4n
let wr0_sas_peak_mv = wr0_sas_peak_mv_v*1000
echo "wr0_sas_peak_mv = $&wr0_sas_peak_mv"
* Cycle 3: read, column 1
meas tran m_rd1_pre1_rise_ns when v(PRE1_N)=$&vh rise=1 td=30.5n
let rd1_pre1_rise_ns = (m_rd1_pre1_rise_ns - tr3)*1e9
echo "rd1_pre1_rise_ns = $&rd1_pre1_rise_ns"
meas tran m_rd1_sel1_rise_ns when v(SEL1)=$&vh rise=1 td=30.5n
let rd1_sel1_rise_ns = (m_rd1_sel1_rise_ns - tr3)*1e9
echo "rd1_sel1_rise_ns = $&rd1_sel1_rise_ns"
meas tran m_rd1_sel1n_fall_ns when v(SEL1_N)=$&vh fall=1 td=30.5n
let rd1_sel1n_fall_ns = (m_rd1_sel1n_fall_ns - tr3)*1e9
echo "rd1_sel1n_fall_ns = $&rd1_sel1n_fall_ns"
meas tran m_rd1_wlen_rise_ns when v(WLEN)=$&vh rise=1 td=30.5n
let rd1_wlen_rise_ns = (m_rd1_wlen_rise_ns - tr3)*1e9
echo "rd1_wlen_rise_ns = $&rd1_wlen_rise_ns"
meas tran m_rd1_sae_rise_ns when v(SAE)=$&vh rise=1 td=30.5n
let rd1_sae_rise_ns = (m_rd1_sae_rise_ns - tr3)*1e9
echo "rd1_sae_rise_ns = $&rd1_sae_rise_ns"
meas tran m_rd1_sas_rise_ns when v(SAS)=$&vh rise=1 td=30.5n
let rd1_sas_rise_ns = (m_rd1_sas_rise_ns - tr3)*1e9
echo "rd1_sas_rise_ns = $&rd1_sas_rise_ns"
meas tran m_rd1_wlen_fall_ns when v(WLEN)=$&vh fall=1 td=30.5n
let rd1_wlen_fall_ns = (m_rd1_wlen_fall_ns - tr3)*1e9
echo "rd1_wlen_fall_ns = $&rd1_wlen_fall_ns"
meas tran m_rd1_sel1_fall_ns when v(SEL1)=$&vh fall=1 td=30.5n
let rd1_sel1_fall_ns = (m_rd1_sel1_fall_ns - tr3)*1e9
echo "rd1_sel1_fall_ns = $&rd1_sel1_fall_ns"
meas tran m_rd1_ret_pre1_ns when v(PRE1_N)=$&vh fall=1 td=35.5n
let rd1_ret_pre1_ns = (m_rd1_ret_pre1_ns - tf3)*1e9
echo "rd1_ret_pre1_ns = $&rd1_ret_pre1_ns"
meas tran m_rd1_ret_sae_ns when v(SAE)=$&vh fall=1 td=35.5n
let rd1_ret_sae_ns = (m_rd1_ret_sae_ns - tf3)*1e9
echo "rd1_ret_sae_ns = $&rd1_ret_sae_ns"
meas tran rd1_pre0_peak_mv_v max v(PRE0_N) from=30.5n to=40.4n
let rd1_pre0_peak_mv = rd1_pre0_peak_mv_v*1000
echo "rd1_pre0_peak_mv = $&rd1_pre0_peak_mv"
meas tran rd1_sel0_peak_mv_v max v(SEL0) from=30.5n to=40.4n
let rd1_sel0_peak_mv = rd1_sel0_peak_mv_v*1000
echo "rd1_sel0_peak_mv = $&rd1_sel0_peak_mv"
meas tran rd1_wden_peak_mv_v max v(WDEN) from=30.5n to=40.4n
let rd1_wden_peak_mv = rd1_wden_peak_mv_v*1000
echo "rd1_wden_peak_mv = $&rd1_wden_peak_mv"
* Cycle 4: idle (CE=0), nothing may leave precharge
meas tran idle_pre0_n_peak_mv_v max v(PRE0_N) from=40.5n to=50.4n
let idle_pre0_n_peak_mv = idle_pre0_n_peak_mv_v*1000
echo "idle_pre0_n_peak_mv = $&idle_pre0_n_peak_mv"
meas tran idle_pre1_n_peak_mv_v max v(PRE1_N) from=40.5n to=50.4n
let idle_pre1_n_peak_mv = idle_pre1_n_peak_mv_v*1000
echo "idle_pre1_n_peak_mv = $&idle_pre1_n_peak_mv"
meas tran idle_pred_n_peak_mv_v max v(PRED_N) from=40.5n to=50.4n
let idle_pred_n_peak_mv = idle_pred_n_peak_mv_v*1000
echo "idle_pred_n_peak_mv = $&idle_pred_n_peak_mv"
meas tran idle_sel0_peak_mv_v max v(SEL0) from=40.5n to=50.4n
let idle_sel0_peak_mv = idle_sel0_peak_mv_v*1000
echo "idle_sel0_peak_mv = $&idle_sel0_peak_mv"
meas tran idle_sel1_peak_mv_v max v(SEL1) from=40.5n to=50.4n
let idle_sel1_peak_mv = idle_sel1_peak_mv_v*1000
echo "idle_sel1_peak_mv = $&idle_sel1_peak_mv"
meas tran idle_wlen_peak_mv_v max v(WLEN) from=40.5n to=50.4n
let idle_wlen_peak_mv = idle_wlen_peak_mv_v*1000
echo "idle_wlen_peak_mv = $&idle_wlen_peak_mv"
meas tran idle_sae_peak_mv_v max v(SAE) from=40.5n to=50.4n
let idle_sae_peak_mv = idle_sae_peak_mv_v*1000
echo "idle_sae_peak_mv = $&idle_sae_peak_mv"
meas tran idle_sas_peak_mv_v max v(SAS) from=40.5n to=50.4n
let idle_sas_peak_mv = idle_sas_peak_mv_v*1000
echo "idle_sas_peak_mv = $&idle_sas_peak_mv"
meas tran idle_wden_peak_mv_v max v(WDEN) from=40.5n to=50.4n
let idle_wden_peak_mv = idle_wden_peak_mv_v*1000
echo "idle_wden_peak_mv = $&idle_wden_peak_mv"
meas tran idle_sel0n_min_v min v(SEL0_N) from=40.5n to=49.4n
let idle_sel0n_min_mv = idle_sel0n_min_v*1000
echo "idle_sel0n_min_mv = $&idle_sel0n_min_mv"
.endc
.end
