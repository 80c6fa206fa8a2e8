* ==================================================================================================
* read_path.sp: block run of the read path, through the header
* ==================================================================================================
* The blocks of a read, each under its real next stage: the clock gate into the fifteen input flops and
* the control, the control into the decoder, the eight drawn slices and the eight output latches, each
* latch into its isolation NOR into the framer's register. The array is row 15 as real cells, the
* other cells as lumped off access NMOS and wire (as in array_crit).
* VDDP comes from the header alone, from a collapsed rail.

* --------------------------------------------------------------------------------------------------
* Stimulus
* --------------------------------------------------------------------------------------------------
.include read_path.inc

* --------------------------------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------------------------------
VDDS    vsrc    0       {vdd}
XRS     vsrc    vbus    Rparasitic r=3
VMEAS   vbus    vddm    0
VBENCH  vbench  0       {vdd}

* --------------------------------------------------------------------------------------------------
* Header, clock gate and input flops
* --------------------------------------------------------------------------------------------------
XHDR    pd      vddm    vddp    0       header
XCG     clk     wloff   clkp    vddm    0       clkgate
XWCLKP  clkp    0       cparasitic c=12f   ; periphery clock wire
XF_CE  clkp    ce      cer     vddp    0       inflop
XF_WE  clkp    we      wer     vddp    0       inflop
XF_A4  clkp    a4      a4r     vddp    0       inflop
XF_A3  clkp    a3      a3r     vddp    0       inflop
XF_A2  clkp    a2      a2r     vddp    0       inflop
XF_A1  clkp    a1      a1r     vddp    0       inflop
XF_A0  clkp    a0      a0r     vddp    0       inflop
XF_D7  clkp    d7      dr7     vddp    0       inflop
XF_D6  clkp    d6      dr6     vddp    0       inflop
XF_D5  clkp    d5      dr5     vddp    0       inflop
XF_D4  clkp    d4      dr4     vddp    0       inflop
XF_D3  clkp    d3      dr3     vddp    0       inflop
XF_D2  clkp    d2      dr2     vddp    0       inflop
XF_D1  clkp    d1      dr1     vddp    0       inflop
XF_D0  clkp    d0      dr0     vddp    0       inflop

XWA4R   a4r     0       cparasitic c=4f
XWA3R   a3r     0       cparasitic c=4f
XWA2R   a2r     0       cparasitic c=4f
XWA1R   a1r     0       cparasitic c=4f
XWA0R   a0r     0       cparasitic c=4f
XWDR0   dr0     0       cparasitic c=6f
XWDR1   dr1     0       cparasitic c=6f
XWDR2   dr2     0       cparasitic c=6f
XWDR3   dr3     0       cparasitic c=6f
XWDR4   dr4     0       cparasitic c=6f
XWDR5   dr5     0       cparasitic c=6f
XWDR6   dr6     0       cparasitic c=6f
XWDR7   dr7     0       cparasitic c=6f

* --------------------------------------------------------------------------------------------------
* Decoder and control
* --------------------------------------------------------------------------------------------------
XDEC a4r a3r a2r a1r wlen wloff wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddp vddm 0 decoder
XCTL clkp cer wer a0r wlen pre0_n pre1_n pred_n sel0 sel0_n sel1 sel1_n sae sas wden vddp 0 control

* Control lines' wire across the slices (as in sram_periph)
XWPRE0_N  pre0_n  0       cparasitic c=8f
XWPRE1_N  pre1_n  0       cparasitic c=8f
XWPRED_N  pred_n  0       cparasitic c=8f
XWSEL0    sel0    0       cparasitic c=8f
XWSEL0_N  sel0_n  0       cparasitic c=8f
XWSEL1    sel1    0       cparasitic c=8f
XWSEL1_N  sel1_n  0       cparasitic c=8f
XWSAE     sae     0       cparasitic c=8f
XWSAS     sas     0       cparasitic c=8f
XWWDEN    wden    0       cparasitic c=8f
XWWLEN    wlen    0       cparasitic c=8f

* --------------------------------------------------------------------------------------------------
* Array
* --------------------------------------------------------------------------------------------------
* Real cells: row 15, and every cell of the two metered columns 14 and 15, simulated from their
* extraction with their own wire; the cut's column 15 is real in the same way (array_crit), and lumped
* loads on a metered column read its split about 15 % low against the cut at ss_hot. Every other cell
* is a lumped off access NMOS on each bit line (storing 0: Q side at VSS, QB side at VDD) and its wire,
* the drawn cell's extracted share from cells/bitcell_loads.txt (BL 0.9113 fF, BLB 0.9112 fF, WL
* 1.4487 fF a cell): 15 cells on each other bit line, 14 on each word line but row 15's.
* Meters in the discharging side of the cells read: column 14 holds 0 (BL side), column 15 a 1 (BLB)
VMC14    bl14    bl14m   0
VMCB15   blb15   blb15m  0
XR15C0   bl0     blb0    wl15    vddm    0       bitcell
XR15C1   bl1     blb1    wl15    vddm    0       bitcell
XR15C2   bl2     blb2    wl15    vddm    0       bitcell
XR15C3   bl3     blb3    wl15    vddm    0       bitcell
XR15C4   bl4     blb4    wl15    vddm    0       bitcell
XR15C5   bl5     blb5    wl15    vddm    0       bitcell
XR15C6   bl6     blb6    wl15    vddm    0       bitcell
XR15C7   bl7     blb7    wl15    vddm    0       bitcell
XR15C8   bl8     blb8    wl15    vddm    0       bitcell
XR15C9   bl9     blb9    wl15    vddm    0       bitcell
XR15C10  bl10    blb10   wl15    vddm    0       bitcell
XR15C11  bl11    blb11   wl15    vddm    0       bitcell
XR15C12  bl12    blb12   wl15    vddm    0       bitcell
XR15C13  bl13    blb13   wl15    vddm    0       bitcell
XR15C14  bl14m   blb14   wl15    vddm    0       bitcell
XR15C15  bl15    blb15m  wl15    vddm    0       bitcell
XR0C14   bl14    blb14   wl0     vddm    0       bitcell
XR0C15   bl15    blb15   wl0     vddm    0       bitcell
XR1C14   bl14    blb14   wl1     vddm    0       bitcell
XR1C15   bl15    blb15   wl1     vddm    0       bitcell
XR2C14   bl14    blb14   wl2     vddm    0       bitcell
XR2C15   bl15    blb15   wl2     vddm    0       bitcell
XR3C14   bl14    blb14   wl3     vddm    0       bitcell
XR3C15   bl15    blb15   wl3     vddm    0       bitcell
XR4C14   bl14    blb14   wl4     vddm    0       bitcell
XR4C15   bl15    blb15   wl4     vddm    0       bitcell
XR5C14   bl14    blb14   wl5     vddm    0       bitcell
XR5C15   bl15    blb15   wl5     vddm    0       bitcell
XR6C14   bl14    blb14   wl6     vddm    0       bitcell
XR6C15   bl15    blb15   wl6     vddm    0       bitcell
XR7C14   bl14    blb14   wl7     vddm    0       bitcell
XR7C15   bl15    blb15   wl7     vddm    0       bitcell
XR8C14   bl14    blb14   wl8     vddm    0       bitcell
XR8C15   bl15    blb15   wl8     vddm    0       bitcell
XR9C14   bl14    blb14   wl9     vddm    0       bitcell
XR9C15   bl15    blb15   wl9     vddm    0       bitcell
XR10C14  bl14    blb14   wl10    vddm    0       bitcell
XR10C15  bl15    blb15   wl10    vddm    0       bitcell
XR11C14  bl14    blb14   wl11    vddm    0       bitcell
XR11C15  bl15    blb15   wl11    vddm    0       bitcell
XR12C14  bl14    blb14   wl12    vddm    0       bitcell
XR12C15  bl15    blb15   wl12    vddm    0       bitcell
XR13C14  bl14    blb14   wl13    vddm    0       bitcell
XR13C15  bl15    blb15   wl13    vddm    0       bitcell
XR14C14  bl14    blb14   wl14    vddm    0       bitcell
XR14C15  bl15    blb15   wl14    vddm    0       bitcell
XLBL0    bl0     0       0       0       sg13_lv_nmos w=0.30u l=0.13u m=15
XLBB0    blb0    0       vddm    0       sg13_lv_nmos w=0.30u l=0.13u m=15
XCBL0    bl0     0       cparasitic c=13.67f
XCBB0    blb0    0       cparasitic c=13.67f
XLBL1    bl1     0       0       0       sg13_lv_nmos w=0.30u l=0.13u m=15
XLBB1    blb1    0       vddm    0       sg13_lv_nmos w=0.30u l=0.13u m=15
XCBL1    bl1     0       cparasitic c=13.67f
XCBB1    blb1    0       cparasitic c=13.67f
XLBL2    bl2     0       0       0       sg13_lv_nmos w=0.30u l=0.13u m=15
XLBB2    blb2    0       vddm    0       sg13_lv_nmos w=0.30u l=0.13u m=15
XCBL2    bl2     0       cparasitic c=13.67f
XCBB2    blb2    0       cparasitic c=13.67f
XLBL3    bl3     0       0       0       sg13_lv_nmos w=0.30u l=0.13u m=15
XLBB3    blb3    0       vddm    0       sg13_lv_nmos w=0.30u l=0.13u m=15
XCBL3    bl3     0       cparasitic c=13.67f
XCBB3    blb3    0       cparasitic c=13.67f
XLBL4    bl4     0       0       0       sg13_lv_nmos w=0.30u l=0.13u m=15
XLBB4    blb4    0       vddm    0       sg13_lv_nmos w=0.30u l=0.13u m=15
XCBL4    bl4     0       cparasitic c=13.67f
XCBB4    blb4    0       cparasitic c=13.67f
XLBL5    bl5     0       0       0       sg13_lv_nmos w=0.30u l=0.13u m=15
XLBB5    blb5    0       vddm    0       sg13_lv_nmos w=0.30u l=0.13u m=15
XCBL5    bl5     0       cparasitic c=13.67f
XCBB5    blb5    0       cparasitic c=13.67f
XLBL6    bl6     0       0       0       sg13_lv_nmos w=0.30u l=0.13u m=15
XLBB6    blb6    0       vddm    0       sg13_lv_nmos w=0.30u l=0.13u m=15
XCBL6    bl6     0       cparasitic c=13.67f
XCBB6    blb6    0       cparasitic c=13.67f
XLBL7    bl7     0       0       0       sg13_lv_nmos w=0.30u l=0.13u m=15
XLBB7    blb7    0       vddm    0       sg13_lv_nmos w=0.30u l=0.13u m=15
XCBL7    bl7     0       cparasitic c=13.67f
XCBB7    blb7    0       cparasitic c=13.67f
XLBL8    bl8     0       0       0       sg13_lv_nmos w=0.30u l=0.13u m=15
XLBB8    blb8    0       vddm    0       sg13_lv_nmos w=0.30u l=0.13u m=15
XCBL8    bl8     0       cparasitic c=13.67f
XCBB8    blb8    0       cparasitic c=13.67f
XLBL9    bl9     0       0       0       sg13_lv_nmos w=0.30u l=0.13u m=15
XLBB9    blb9    0       vddm    0       sg13_lv_nmos w=0.30u l=0.13u m=15
XCBL9    bl9     0       cparasitic c=13.67f
XCBB9    blb9    0       cparasitic c=13.67f
XLBL10   bl10    0       0       0       sg13_lv_nmos w=0.30u l=0.13u m=15
XLBB10   blb10   0       vddm    0       sg13_lv_nmos w=0.30u l=0.13u m=15
XCBL10   bl10    0       cparasitic c=13.67f
XCBB10   blb10   0       cparasitic c=13.67f
XLBL11   bl11    0       0       0       sg13_lv_nmos w=0.30u l=0.13u m=15
XLBB11   blb11   0       vddm    0       sg13_lv_nmos w=0.30u l=0.13u m=15
XCBL11   bl11    0       cparasitic c=13.67f
XCBB11   blb11   0       cparasitic c=13.67f
XLBL12   bl12    0       0       0       sg13_lv_nmos w=0.30u l=0.13u m=15
XLBB12   blb12   0       vddm    0       sg13_lv_nmos w=0.30u l=0.13u m=15
XCBL12   bl12    0       cparasitic c=13.67f
XCBB12   blb12   0       cparasitic c=13.67f
XLBL13   bl13    0       0       0       sg13_lv_nmos w=0.30u l=0.13u m=15
XLBB13   blb13   0       vddm    0       sg13_lv_nmos w=0.30u l=0.13u m=15
XCBL13   bl13    0       cparasitic c=13.67f
XCBB13   blb13   0       cparasitic c=13.67f
XCWL0    wl0     0       cparasitic c=20.28f
XCWL1    wl1     0       cparasitic c=20.28f
XCWL2    wl2     0       cparasitic c=20.28f
XCWL3    wl3     0       cparasitic c=20.28f
XCWL4    wl4     0       cparasitic c=20.28f
XCWL5    wl5     0       cparasitic c=20.28f
XCWL6    wl6     0       cparasitic c=20.28f
XCWL7    wl7     0       cparasitic c=20.28f
XCWL8    wl8     0       cparasitic c=20.28f
XCWL9    wl9     0       cparasitic c=20.28f
XCWL10   wl10    0       cparasitic c=20.28f
XCWL11   wl11    0       cparasitic c=20.28f
XCWL12   wl12    0       cparasitic c=20.28f
XCWL13   wl13    0       cparasitic c=20.28f
XCWL14   wl14    0       cparasitic c=20.28f

* --------------------------------------------------------------------------------------------------
* Slices, latches, isolation and the framer's register
* --------------------------------------------------------------------------------------------------
XS0 bl0 blb0 bl1 blb1 pre0_n pre1_n pred_n sel0 sel0_n sel1 sel1_n dr0 wden sae so0 sob0
+ vddp vddm 0 sense_slice
XS1 bl2 blb2 bl3 blb3 pre0_n pre1_n pred_n sel0 sel0_n sel1 sel1_n dr1 wden sae so1 sob1
+ vddp vddm 0 sense_slice
XS2 bl4 blb4 bl5 blb5 pre0_n pre1_n pred_n sel0 sel0_n sel1 sel1_n dr2 wden sae so2 sob2
+ vddp vddm 0 sense_slice
XS3 bl6 blb6 bl7 blb7 pre0_n pre1_n pred_n sel0 sel0_n sel1 sel1_n dr3 wden sae so3 sob3
+ vddp vddm 0 sense_slice
XS4 bl8 blb8 bl9 blb9 pre0_n pre1_n pred_n sel0 sel0_n sel1 sel1_n dr4 wden sae so4 sob4
+ vddp vddm 0 sense_slice
XS5 bl10 blb10 bl11 blb11 pre0_n pre1_n pred_n sel0 sel0_n sel1 sel1_n dr5 wden sae so5 sob5
+ vddp vddm 0 sense_slice
XS6 bl12 blb12 bl13 blb13 pre0_n pre1_n pred_n sel0 sel0_n sel1 sel1_n dr6 wden sae so6 sob6
+ vddp vddm 0 sense_slice
XS7 bl14 blb14 bl15 blb15 pre0_n pre1_n pred_n sel0 sel0_n sel1 sel1_n dr7 wden sae so7 sob7
+ vddp vddm 0 sense_slice
XL0      so0     sob0    sas     qib0    vddp    0       outlatch
XL1      so1     sob1    sas     qib1    vddp    0       outlatch
XL2      so2     sob2    sas     qib2    vddp    0       outlatch
XL3      so3     sob3    sas     qib3    vddp    0       outlatch
XL4      so4     sob4    sas     qib4    vddp    0       outlatch
XL5      so5     sob5    sas     qib5    vddp    0       outlatch
XL6      so6     sob6    sas     qib6    vddp    0       outlatch
XL7      so7     sob7    sas     qib7    vddp    0       outlatch
XI0      qib0    pd      q0      vddm    0       iso
XI1      qib1    pd      q1      vddm    0       iso
XI2      qib2    pd      q2      vddm    0       iso
XI3      qib3    pd      q3      vddm    0       iso
XI4      qib4    pd      q4      vddm    0       iso
XI5      qib5    pd      q5      vddm    0       iso
XI6      qib6    pd      q6      vddm    0       iso
XI7      qib7    pd      q7      vddm    0       iso
* The framer's registers: a kit register's D input and 20 fF of wire on each Q
XQR0     qr0     qrn0    clk     q0      vbench  vbench  0       sg13g2_dfrbp_1
XQR1     qr1     qrn1    clk     q1      vbench  vbench  0       sg13g2_dfrbp_1
XQR2     qr2     qrn2    clk     q2      vbench  vbench  0       sg13g2_dfrbp_1
XQR3     qr3     qrn3    clk     q3      vbench  vbench  0       sg13g2_dfrbp_1
XQR4     qr4     qrn4    clk     q4      vbench  vbench  0       sg13g2_dfrbp_1
XQR5     qr5     qrn5    clk     q5      vbench  vbench  0       sg13g2_dfrbp_1
XQR6     qr6     qrn6    clk     q6      vbench  vbench  0       sg13g2_dfrbp_1
XQR7     qr7     qrn7    clk     q7      vbench  vbench  0       sg13g2_dfrbp_1
XCQ0     q0      0       cparasitic c=20f
XCQ1     q1      0       cparasitic c=20f
XCQ2     q2      0       cparasitic c=20f
XCQ3     q3      0       cparasitic c=20f
XCQ4     q4      0       cparasitic c=20f
XCQ5     q5      0       cparasitic c=20f
XCQ6     q6      0       cparasitic c=20f
XCQ7     q7      0       cparasitic c=20f

* --------------------------------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------------------------------
.control
set num_threads=1
save v(clk) v(pd) v(clkp) v(vddp) v(sae) v(sas) v(wlen) v(wl15) v(bl15) v(blb15) v(so7) v(sob7) v(qib7) v(q7) v(bl14) v(blb14) i(vmc14) i(vmcb15)
tran 100p 35n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(pd) v(clkp) v(vddp) v(sae) v(sas) v(wlen) v(wl15) v(bl15) v(blb15) v(so7) v(sob7) v(qib7) v(q7) v(bl14) v(blb14) i(vmc14) i(vmcb15)
.endc
.end
