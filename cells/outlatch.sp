* ==================================================================================================
* outlatch.sp: SR output latch on VDDP, strobed by SAS
* ==================================================================================================
* Junction areas: the kit subcircuit's, from w and ng (as=0).
* No VDD port, so the PMOS bodies tie to VDDP.
* SAS=0 holds whatever SO/SOB do, since the MPSA outputs reset to the data lines in precharge.

.subckt outlatch SO SOB SAS QIB VDDP VSS

* Input buffers
* Each MPSA output sees one small inverter and one 1.2u PMOS gate (about 3 fF), alike on both sides.
XPA SOI  SO  VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u  ; equal to the SOB side (symmetric load)
XNA SOI  SO  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  ; SOI rises when SO falls: tens of ps into 2 fF
XPB SOBI SOB VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u  ; mirror of XPA
XNB SOBI SOB VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  ; mirror of XNA

* Set QIB=0 (read 1)
XS1 QIB SOBI s1  VSS sg13_lv_nmos w=0.80u l=0.13u  ; 0.4u as a stack: beats the 0.2u keeper PMOS about 3x at sf_cold
XS2 s1  SAS  VSS VSS sg13_lv_nmos w=0.80u l=0.13u  ; strobe device

* Reset QI=0, QIB=1 (read 0)
XR1 QI SOI r1  VSS sg13_lv_nmos w=0.80u l=0.13u  ; mirror of XS1
XR2 r1 SAS VSS VSS sg13_lv_nmos w=0.80u l=0.13u  ; mirror of XS2

* Clocked pull-ups
* Both latch nodes are driven both ways while SAS=1, so no edge waits on a weak keeper.
XSN  SASN SAS  VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u  ; SAS inverter for 2.4u of PMOS gate, about 2 fF on SAS
XSNN SASN SAS  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u  ; SASN fall starts the pull-up: a 30-40 ps edge at tt
XU1  QIB  SO   u1   VDDP sg13_lv_pmos w=1.20u l=0.13u  ; 0.6u as a stack: QIB rise (Q fall); 0.8u gave 0.135 ns SAS to QIB at tt
XU2  u1   SASN VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u  ; strobe device
XV1  QI   SOB  v1   VDDP sg13_lv_pmos w=1.20u l=0.13u  ; mirror of XU1, the same load on SOB as on SO
XV2  v1   SASN VDDP VDDP sg13_lv_pmos w=1.20u l=0.13u  ; mirror of XU2

* Keeper
XK1P QIB QI  VDDP VDDP sg13_lv_pmos w=0.20u l=0.13u  ; weak, overpowered by the stacks; sets QIB rise after QI falls
XK1N QIB QI  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  ; holds QIB low; helps the set stack once QI rises
XK2P QI  QIB VDDP VDDP sg13_lv_pmos w=0.20u l=0.13u  ; mirror of XK1P
XK2N QI  QIB VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u  ; mirror of XK1N

* Dummy load on QI
XPQ QIX QI VDDP VDDP sg13_lv_pmos w=0.40u l=0.13u  ; balances the isolation gate on QIB
XNQ QIX QI VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
.ends outlatch
