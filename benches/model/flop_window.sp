* ==================================================================================================
* flop_window.sp: setup and hold of the input flops at the pins
* ==================================================================================================
* The clock gate into fifteen input flops, as in the macro; each flop's D moves at its own offset from
* the CLK pin's four edges: setup of a rising D, hold of a falling D, setup of a falling D, hold of a
* rising D. Every input comes through the framer's driver resistance and the pin's wire; each Q
* drives a control or predecode input. VDDP comes from the header.

* --------------------------------------------------------------------------------------------------
* Stimulus
* --------------------------------------------------------------------------------------------------
.include flop_window.inc

* --------------------------------------------------------------------------------------------------
* Supplies, header and clock gate
* --------------------------------------------------------------------------------------------------
VDDS    vsrc    0       {vdd}
XRS     vsrc    vbus    Rparasitic r=3
VMEAS   vbus    vddm    0
XHDR    pd      vddm    vddp    0       header
XCG     clk     wloff   clkp    vddm    0       clkgate
XWCLKP  clkp    0       cparasitic c=12f   ; periphery clock wire
XLCTL   clkp    0       cparasitic c=3f    ; the control's clock input

* --------------------------------------------------------------------------------------------------
* Input flops
* --------------------------------------------------------------------------------------------------
XF0     clkp    fd0     fq0     vddp    0       inflop
XF1     clkp    fd1     fq1     vddp    0       inflop
XF2     clkp    fd2     fq2     vddp    0       inflop
XF3     clkp    fd3     fq3     vddp    0       inflop
XF4     clkp    fd4     fq4     vddp    0       inflop
XF5     clkp    fd5     fq5     vddp    0       inflop
XF6     clkp    fd6     fq6     vddp    0       inflop
XF7     clkp    fd7     fq7     vddp    0       inflop
XF8     clkp    fd8     fq8     vddp    0       inflop
XF9     clkp    fd9     fq9     vddp    0       inflop
XF10    clkp    fd10    fq10    vddp    0       inflop
XF11    clkp    fd11    fq11    vddp    0       inflop
XF12    clkp    fd12    fq12    vddp    0       inflop
XF13    clkp    fd13    fq13    vddp    0       inflop
XF14    clkp    fd14    fq14    vddp    0       inflop
XCQ0    fq0     0       cparasitic c=15f   ; a control or predecode input and wire
XCQ1    fq1     0       cparasitic c=15f
XCQ2    fq2     0       cparasitic c=15f
XCQ3    fq3     0       cparasitic c=15f
XCQ4    fq4     0       cparasitic c=15f
XCQ5    fq5     0       cparasitic c=15f
XCQ6    fq6     0       cparasitic c=15f
XCQ7    fq7     0       cparasitic c=15f
XCQ8    fq8     0       cparasitic c=15f
XCQ9    fq9     0       cparasitic c=15f
XCQ10   fq10    0       cparasitic c=15f
XCQ11   fq11    0       cparasitic c=15f
XCQ12   fq12    0       cparasitic c=15f
XCQ13   fq13    0       cparasitic c=15f
XCQ14   fq14    0       cparasitic c=15f

* --------------------------------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------------------------------
.control
set num_threads=1
save v(clk) v(clkp) v(vddp) v(fd0) v(fd1) v(fd2) v(fd3) v(fd4) v(fd5) v(fd6) v(fd7) v(fd8) v(fd9) v(fd10) v(fd11) v(fd12) v(fd13) v(fd14) v(fq0) v(fq1) v(fq2) v(fq3) v(fq4) v(fq5) v(fq6) v(fq7) v(fq8) v(fq9) v(fq10) v(fq11) v(fq12) v(fq13) v(fq14)
tran 20p 20n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(clkp) v(vddp) v(fd0) v(fd1) v(fd2) v(fd3) v(fd4) v(fd5) v(fd6) v(fd7) v(fd8) v(fd9) v(fd10) v(fd11) v(fd12) v(fd13) v(fd14) v(fq0) v(fq1) v(fq2) v(fq3) v(fq4) v(fq5) v(fq6) v(fq7) v(fq8) v(fq9) v(fq10) v(fq11) v(fq12) v(fq13) v(fq14)
.endc
.end
