* ==================================================================================================
* wake.sp: wake-up from a collapsed periphery rail, sram_crit
* ==================================================================================================

* --------------------------------------------------------------------------------------------------
* Cells and stimulus
* --------------------------------------------------------------------------------------------------
.include ../cells/sram_crit.sp
.include ../cells/pwr_seq.sp
.include stim/wake.inc

* --------------------------------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------------------------------
* Meter in the macro's VDD pin
VDDS    vsrc    0       {vdd}
XRS     vsrc    vbus    Rparasitic r=3
VMEAS   vbus    vddm    0

* Framer's own supply
VBENCH  vbench  0       {vdd}

* --------------------------------------------------------------------------------------------------
* Macro and its sequencer
* --------------------------------------------------------------------------------------------------
XDUT clk ce we a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 pd wloff q7 q6 q5 q4 q3 q2 q1 q0 vddm 0 sram_crit

* Routed sequencer on the macro's metered VDD: raw CLK reaches its clock gate alone
XSEQ clk rst_n sleep ce pd wloff ready vddm 0 pwr_seq

* --------------------------------------------------------------------------------------------------
* Output loads
* --------------------------------------------------------------------------------------------------
* Kit register's D input and 20 fF of wire.
XQR0 qr0 qrn0 clk q0 vbench vbench 0 sg13g2_dfrbp_1
XCQ0 q0 0 cparasitic c=20f
XQR1 qr1 qrn1 clk q1 vbench vbench 0 sg13g2_dfrbp_1
XCQ1 q1 0 cparasitic c=20f
XQR2 qr2 qrn2 clk q2 vbench vbench 0 sg13g2_dfrbp_1
XCQ2 q2 0 cparasitic c=20f
XQR3 qr3 qrn3 clk q3 vbench vbench 0 sg13g2_dfrbp_1
XCQ3 q3 0 cparasitic c=20f
XQR4 qr4 qrn4 clk q4 vbench vbench 0 sg13g2_dfrbp_1
XCQ4 q4 0 cparasitic c=20f
XQR5 qr5 qrn5 clk q5 vbench vbench 0 sg13g2_dfrbp_1
XCQ5 q5 0 cparasitic c=20f
XQR6 qr6 qrn6 clk q6 vbench vbench 0 sg13g2_dfrbp_1
XCQ6 q6 0 cparasitic c=20f
XQR7 qr7 qrn7 clk q7 vbench vbench 0 sg13g2_dfrbp_1
XCQ7 q7 0 cparasitic c=20f

* --------------------------------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------------------------------
.control
set num_threads=1
save v(clk) v(sleep) v(pd) v(wloff) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vddm) v(xdut.xp.vddp) i(vmeas)
* Largest step 100 ps; tools/split_bench.py runs a deck that stops once more at 50 ps, which a stop at
* sf_cold needed once (doc/design-notes.md, section 6).
tran 100p 210n 0 100p
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(sleep) v(pd) v(wloff) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vddm) v(xdut.xp.vddp) i(vmeas)
.endc
.end
