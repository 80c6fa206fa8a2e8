* ==================================================================================================
* power.sp: supply power with a read every cycle, sram256
* ==================================================================================================

* --------------------------------------------------------------------------------------------------
* Cells and stimulus
* --------------------------------------------------------------------------------------------------
.include ../cells/sram256.sp
.include stim/power.inc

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
* Macro
* --------------------------------------------------------------------------------------------------
XDUT clk ce we a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 pd wloff q7 q6 q5 q4 q3 q2 q1 q0 vddm 0 sram256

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
* Clamp fixture
* --------------------------------------------------------------------------------------------------
* One cell storing 0, with its word line and bit lines at the supply, draws the read current that a
* half-selected column's clamp supplies while its word line is high.
VFIX  fbl  0 {vdd}
VFIXB fblb 0 {vdd}
VFIXW fwl  0 {vdd}
XFIX  fbl  fblb fwl vbench 0 bitcell
.ic v(xfix.q)=0 v(xfix.qb)={vdd}

* --------------------------------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------------------------------
.control
set num_threads=1
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vmeas) i(vfix) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
tran 100p 170n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vmeas) i(vfix) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
.endc
.end
