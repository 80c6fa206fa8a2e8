* ==================================================================================================
* full_array_part.sp: one part of the whole-array run, sram256
* ==================================================================================================
* tools/split_bench.py runs four copies one after another, one for each stim/full_array_N.inc.

* --------------------------------------------------------------------------------------------------
* Cells and stimulus
* --------------------------------------------------------------------------------------------------
.include ../cells/sram256.sp
.include stim/full_array_0.inc

* --------------------------------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------------------------------
* Meter in the macro's VDD pin
VDDS    vsrc    0       {vdd}
XRS     vsrc    vbus    Rparasitic r=3
VMEAS   vbus    vddm    0

* --------------------------------------------------------------------------------------------------
* Macro
* --------------------------------------------------------------------------------------------------
XDUT clk ce we a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 pd wloff q7 q6 q5 q4 q3 q2 q1 q0 vddm 0 sram256

* --------------------------------------------------------------------------------------------------
* Output loads
* --------------------------------------------------------------------------------------------------
* Kit register's D input as its capacitance and 20 fF of wire: a functional run, not a timed one. 1.55 fF
* is the D pin of sg13g2_dfrbp_1 in the kit's typical Liberty; the access bench keeps the register.
XCR0 q0 0 cparasitic c=1.55f
XCQ0 q0 0 cparasitic c=20f
XCR1 q1 0 cparasitic c=1.55f
XCQ1 q1 0 cparasitic c=20f
XCR2 q2 0 cparasitic c=1.55f
XCQ2 q2 0 cparasitic c=20f
XCR3 q3 0 cparasitic c=1.55f
XCQ3 q3 0 cparasitic c=20f
XCR4 q4 0 cparasitic c=1.55f
XCQ4 q4 0 cparasitic c=20f
XCR5 q5 0 cparasitic c=1.55f
XCQ5 q5 0 cparasitic c=20f
XCR6 q6 0 cparasitic c=1.55f
XCQ6 q6 0 cparasitic c=20f
XCR7 q7 0 cparasitic c=1.55f
XCQ7 q7 0 cparasitic c=20f

* --------------------------------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------------------------------
.control
set num_threads=1
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) 
* Largest step 100 ps: with no cap the error control took 0.3 to 0.4 ns steps in quiet stretches and
* flipped a retained cell at ff, 1.08 V, 105 C, which held with the cap (doc/design-notes.md, section 5).
tran 500p 570n 0 100p
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) 
.endc
.end
