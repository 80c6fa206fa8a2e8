* SR output latch (zebra-wake sram256, IHP SG13G2, sg13_lv), on VDDP.
* Ports: SO SOB SAS QIB VDDP VSS.
* While SAS=1: SOB low -> QIB=0 (data 1); SO low -> QIB=1 (data 0); both high (precharged MPSA) -> hold.
* While SAS=0: hold, whatever SO/SOB do (the MPSA outputs reset to the data lines in precharge).
* SO and SOB each see one small inverter and one 1.2u PMOS gate (about 3 fF), the same on both sides,
* so the MPSA sees a small symmetric load.
* Set/reset: two-NMOS stacks (buffered input, SAS) pull one node low and two-PMOS stacks (input, SAS_N) pull
* the other high; the keepers are weak, so the stacks win at sf_cold (slow NMOS, fast PMOS) with about 3x drive.
* PMOS bodies: no VDD port here, so PMOS bodies tie to VDDP.
* Junction areas: none given; the kit's sg13_lv subcircuit computes as/ad/ps/pd from w and ng (as=0).
.subckt outlatch SO SOB SAS QIB VDDP VSS
* input buffers: about 1 fF on each MPSA output
XPA SOI  SO  VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u  ; SO side, equal to the SOB side (symmetric load)
XNA SOI  SO  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  ; SOI rises when SO falls: a few tens of ps into 2 fF
XPB SOBI SOB VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u  ; SOB side, mirror of XPA
XNB SOBI SOB VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  ; mirror of XNA
* set QIB=0 (read 1): SOBI and SAS in series on QIB
XS1 QIB SOBI s1 VSS sg13_lv_nmos w=0.80u l=0.13u     ; 0.4u effective stack: beats the 0.2u keeper PMOS about 3x at sf_cold
XS2 s1  SAS  VSS VSS sg13_lv_nmos w=0.80u l=0.13u    ; strobe device of the stack
* reset QI=0, so QIB=1 (read 0): SOI and SAS in series on QI
XR1 QI  SOI  r1 VSS sg13_lv_nmos w=0.80u l=0.13u     ; mirror of XS1
XR2 r1  SAS  VSS VSS sg13_lv_nmos w=0.80u l=0.13u    ; mirror of XS2
* clocked pull-ups, so that both latch nodes are driven both ways while SAS=1 (no slow keeper rise):
* QIB pulled up while SO is low (read 0), QI pulled up while SOB is low (read 1).
XSN SASN SAS VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u  ; SAS inverter for the PMOS stacks (2.4u of gate), about 2 fF on SAS
XSNN SASN SAS VSS VSS sg13_lv_nmos w=0.60u l=0.13u  ; SASN fall starts the QIB/QI pull-up: sized for a 30-40 ps edge at tt
XU1 QIB SO  u1 VDDP sg13_lv_pmos w=1.20u l=0.13u     ; 0.6u effective: QIB rise (Q fall); 0.8u gave 0.135 ns SAS->QIB at tt
XU2 u1  SASN VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u  ; strobe device of the pull-up stack
XV1 QI  SOB v1 VDDP sg13_lv_pmos w=1.20u l=0.13u     ; mirror of XU1 (same load on SOB as on SO)
XV2 v1  SASN VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u  ; mirror of XU2
* keeper: cross-coupled inverters. PMOS weak (overpowered by the stacks), NMOS moderate.
XK1P QIB QI VDDP VDDP sg13_lv_pmos w=0.20u l=0.13u   ; weak pull-up of QIB: sets the QIB rise (Q fall) after QI is pulled low
XK1N QIB QI VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   ; holds QIB low; helps the set stack once QI rises
XK2P QI QIB VDDP VDDP sg13_lv_pmos w=0.20u l=0.13u   ; weak pull-up of QI, mirror of XK1P
XK2N QI QIB VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u   ; mirror of XK1N
* QI carries a matching load so both latch nodes switch alike
XPQ QIX QI VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u    ; dummy inverter on QI: balances the iso gate on QIB
XNQ QIX QI VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
.ends outlatch
