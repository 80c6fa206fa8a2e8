* ==================================================================================================
* seq_sleep.sp: routed sequencer through reset, sleep and wake
* ==================================================================================================

* --------------------------------------------------------------------------------------------------
* Cells
* --------------------------------------------------------------------------------------------------
.include ../../cells/pwr_seq.sp

* --------------------------------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------------------------------
* Meter in the sequencer's VDD alone
VDDS    vsrc    0       {vdd}
XRS     vsrc    vbus    Rparasitic r=3
VMEAS   vbus    vddm    0

* --------------------------------------------------------------------------------------------------
* Framer
* --------------------------------------------------------------------------------------------------
* CLK with 100 ps edges, rising at 5 ns + k 10 ns; the inputs change 150 ps after a rise. Reset is
* released after the rise at 25 ns: PD falls at the fall at 30 ns and WLOFF at 40 ns. SLEEP rises during
* an access (CE high to 55 ns), so WLOFF rises at the fall at 60 ns and PD at 70 ns; SLEEP falls after
* the rise at 315 ns.
VCLK    clk     0       PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
VRST    rst_n   0       PWL(0 0 25.15n 0 25.25n {vdd})
VSLEEP  sleep   0       PWL(0 0 45.15n 0 45.25n {vdd} 315.15n {vdd} 315.25n 0)
VCE     ce      0       PWL(0 0 35.15n 0 35.25n {vdd} 55.15n {vdd} 55.25n 0)

* --------------------------------------------------------------------------------------------------
* Sequencer and loads
* --------------------------------------------------------------------------------------------------
XDUT    clk rst_n sleep ce pd wloff ready vddm 0 pwr_seq

* Header gate and isolation on PD, word-line clamps on WLOFF, a framer flop on READY
XCPD    pd      0       cparasitic c=200f
XCWL    wloff   0       cparasitic c=30f
XCRD    ready   0       cparasitic c=10f

* --------------------------------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------------------------------
.control
set num_threads=1
save v(clk) v(rst_n) v(sleep) v(ce) v(pd) v(wloff) v(ready) v(xdut.gated_clock) i(vmeas) i(vclk)
tran 100p 340n 0 100p
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(rst_n) v(sleep) v(ce) v(pd) v(wloff) v(ready) v(xdut.gated_clock) i(vmeas) i(vclk)
.endc
.end
