* Sense slice: one bit of the macro. Two columns' bit-line precharge and equalise (PRE0_N, PRE1_N),
* two transmission-gate column selects onto the data lines DL/DLB, the data-line precharge and
* equalise (PRED_N), the cross-coupled write driver and the multi-point sense amplifier.
* Ports: BL0 BLB0 BL1 BLB1 PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N D WDEN SAE SO SOB VDDP VDD VSS
* Junction areas: none given in any sub-cell; the kit's sg13_lv subcircuit fills as/ad/ps/pd from w and ng (as=0).
* Wire loads: DL/DLB run across the slice's two columns and its sense amplifier (longer than a cell),
* so each carries an estimated 1 fF cparasitic; the drawn slice replaces them by extraction.
.subckt sense_slice BL0 BLB0 BL1 BLB1 PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N D WDEN SAE SO SOB VDDP VDD VSS
XP0  BL0 BLB0 PRE0_N VDDP precharge                     ; column 0 (A0=0) precharge, clamp while unselected
XP1  BL1 BLB1 PRE1_N VDDP precharge                     ; column 1 (A0=1) precharge, clamp while unselected
XS0  BL0 BLB0 DL DLB SEL0 SEL0_N VDD VSS colsel         ; column 0 select
XS1  BL1 BLB1 DL DLB SEL1 SEL1_N VDD VSS colsel         ; column 1 select
XPD  DL DLB PRED_N VDDP precharge                       ; data-line precharge and equalise (review R2)
XWD  D WDEN DL DLB VDDP VSS wdrv                        ; write driver
XSA  DL DLB SAE PRED_N SO SOB VDD VSS mpsa              ; multi-point sense amplifier
XCDL  DL  VSS cparasitic c=1f                           ; data-line wire, about two column pitches plus the amplifier
XCDLB DLB VSS cparasitic c=1f                           ; mirror of XCDL
.ends sense_slice
