* ==================================================================================================
* control.sp: self-timed control of an access, on VDDP
* ==================================================================================================
* Junction areas: the kit subcircuit's, from w and ng (as=0).
* No VDD port, so the PMOS bodies tie to VDDP, as in the precharge cell.
* Every delay is a chain of minimum-length stages, so it tracks the flops, the decoder and the cell
* current over the corners; long-L stages barely moved with corner (0.22 ns tt, 0.26 ns ss_cold at
* L=0.5u). No replica bit line. Figures at every corner: benches/blocks/ctrl_timing.sp.

* --------------------------------------------------------------------------------------------------
* Local gates
* --------------------------------------------------------------------------------------------------
* Inverter
.subckt ctl_inv A Y VDDP VSS wp=0.3u wn=0.15u
XP Y A VDDP VDDP sg13_lv_pmos w={wp} l=0.13u
XN Y A VSS  VSS  sg13_lv_nmos w={wn} l=0.13u
.ends ctl_inv

* NAND2, NAND3, NAND4: wn each series NMOS, wp each parallel PMOS
.subckt ctl_nand2 A B Y VDDP VSS wp=0.3u wn=0.3u
XPA Y  A VDDP VDDP sg13_lv_pmos w={wp} l=0.13u
XPB Y  B VDDP VDDP sg13_lv_pmos w={wp} l=0.13u
XNA Y  A n1   VSS  sg13_lv_nmos w={wn} l=0.13u
XNB n1 B VSS  VSS  sg13_lv_nmos w={wn} l=0.13u
.ends ctl_nand2

.subckt ctl_nand3 A B C Y VDDP VSS wp=0.3u wn=0.45u
XPA Y  A VDDP VDDP sg13_lv_pmos w={wp} l=0.13u
XPB Y  B VDDP VDDP sg13_lv_pmos w={wp} l=0.13u
XPC Y  C VDDP VDDP sg13_lv_pmos w={wp} l=0.13u
XNA Y  A n1   VSS  sg13_lv_nmos w={wn} l=0.13u
XNB n1 B n2   VSS  sg13_lv_nmos w={wn} l=0.13u
XNC n2 C VSS  VSS  sg13_lv_nmos w={wn} l=0.13u
.ends ctl_nand3

.subckt ctl_nand4 A B C D Y VDDP VSS wp=0.3u wn=0.6u
XPA Y  A VDDP VDDP sg13_lv_pmos w={wp} l=0.13u
XPB Y  B VDDP VDDP sg13_lv_pmos w={wp} l=0.13u
XPC Y  C VDDP VDDP sg13_lv_pmos w={wp} l=0.13u
XPD Y  D VDDP VDDP sg13_lv_pmos w={wp} l=0.13u
XNA Y  A n1   VSS  sg13_lv_nmos w={wn} l=0.13u
XNB n1 B n2   VSS  sg13_lv_nmos w={wn} l=0.13u
XNC n2 C n3   VSS  sg13_lv_nmos w={wn} l=0.13u
XND n3 D VSS  VSS  sg13_lv_nmos w={wn} l=0.13u
.ends ctl_nand4

* --------------------------------------------------------------------------------------------------
* Delay stages
* --------------------------------------------------------------------------------------------------
* Plain stage: about 44 ps tt, 76 ps ss_cold, 31 ps ff_hot (x1.72 / x0.69, like the kit flop)
.subckt ctl_dly A Y VDDP VSS
XP  Y A    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; minimum length: tracks the logic's PMOS
XN  Y A    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  ; minimum: tracks the logic's NMOS
XCN Y VSS  VSS  VSS  sg13_lv_nmos w=1.0u l=0.5u    ; load capacitor, about 4 fF: sets the delay
XCP Y VDDP VDDP VDDP sg13_lv_pmos w=1.0u l=0.5u    ; load capacitor, about 4 fF, on the other rail for symmetry
.ends ctl_dly

* Stacked stage: about 80 ps tt, 140 ps ss_cold, 56 ps ff_hot, for half the charge of ctl_dly
.subckt ctl_dlys A Y VDDP VSS
XP1 Y  A    p1   VDDP sg13_lv_pmos w=0.30u l=0.13u  ; series pair: half the current of one device
XP2 p1 A    VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u
XN1 Y  A    n1   VSS  sg13_lv_nmos w=0.15u l=0.13u
XN2 n1 A    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XCN Y  VSS  VSS  VSS  sg13_lv_nmos w=0.5u l=0.5u    ; load capacitor, about 2 fF
XCP Y  VDDP VDDP VDDP sg13_lv_pmos w=0.5u l=0.5u    ; load capacitor, about 2 fF
.ends ctl_dlys

* --------------------------------------------------------------------------------------------------
* Control
* --------------------------------------------------------------------------------------------------
* Stage delays in ctrl_timing (tt, VDDP = VDD - 40 mV): ctl_dlys about 82 ps, ctl_dly 58 ps, a
* loaded gate 60-90 ps.
.subckt control CLKP CER WER A0R WLEN PRE0_N PRE1_N PRED_N SEL0 SEL0_N SEL1 SEL1_N SAE SAS WDEN VDDP VSS

* Clock input
XI1 CLKP CKB VDDP VSS ctl_inv wp=0.8u wn=0.4u  ; 2 fF on CLKP, a VDD-level signal that also clocks 15 flops
XI2 CKB  CK  VDDP VSS ctl_inv wp=2.0u wn=1.0u  ; CK into the chain, the ACC NAND3 and CKD (about 8 fF)

* CKD: CK two stages later, for the precharge group's return at CLKP fall
XK1 CK   CKD1 VDDP VSS ctl_dly  ; 58 ps tt
XK2 CKD1 CKD  VDDP VSS ctl_dly  ; 58 ps tt: PRED_N returns 0.25 ns after SAS (tt, ctrl_timing)

* T1: at least 1.5 x the flop's clock-to-Q after CLKP
* ctrl_timing: T1 0.45 ns against a clock-to-Q of 0.27 ns at tt (1.68x); 1.70x ss_cold, 1.74x ss_hot,
* 1.75x ff_hot, 1.74x sf_cold.
XT1 CK  t1a VDDP VSS ctl_dlys                  ; 82 ps
XT2 t1a t1b VDDP VSS ctl_dlys                  ; 82 ps
XT3 t1b t1c VDDP VSS ctl_inv wp=0.3u wn=0.15u  ; 25 ps: trim step
XT4 t1c t1d VDDP VSS ctl_inv wp=0.3u wn=0.15u  ; 20 ps: trim step
XT5 t1d t1e VDDP VSS ctl_inv wp=0.6u wn=0.3u   ; 20 ps: taper to the T1 driver
XT6 t1e T1  VDDP VSS ctl_inv wp=2.0u wn=1.0u   ; 4 gates and a stage (15 fF): 40 ps edge

* T2: word line after SEL and the precharge release
XT7 T1  t2a VDDP VSS ctl_dly  ; 44 ps
XT8 t2a T2  VDDP VSS ctl_dly  ; 44 ps

* Registered inputs
XIA A0R A0RN VDDP VSS ctl_inv wp=0.6u wn=0.3u  ; into the PRE0 NAND4 and the SEL0 NAND3
XIW WER WERN VDDP VSS ctl_inv wp=0.6u wn=0.3u  ; into the SAE and SAS NAND3s and KR_N

* ACC = CK and T1 and CER
* CK in the AND returns everything at CLKP fall.
XA1 CK T1 CER ACCN VDDP VSS ctl_nand3 wp=0.5u wn=0.9u  ; one inverter, 2 fF
XA2 ACCN ACC VDDP VSS ctl_inv wp=1.6u wn=0.8u          ; 7 gates, about 12 fF

* Precharge group: release at T1, return at CKD fall
* Only the selected column's PRE_N rises; the other stays low and clamps its bit lines.
XP0G CKD T1 CER A0RN p0n VDDP VSS ctl_nand4 wp=0.8u wn=2.0u  ; 4 x 2u in series, 0.5u, into the 7 fF driver: release 2 gates after T1
XP0D p0n PRE0_N VDDP VSS ctl_inv wp=3.0u wn=1.5u             ; 40 fF: PRE0_N edge about 35 ps tt
XP1G CKD T1 CER A0R p1n VDDP VSS ctl_nand4 wp=0.8u wn=2.0u   ; as column 0
XP1D p1n PRE1_N VDDP VSS ctl_inv wp=3.0u wn=1.5u             ; 40 fF
XPDG CKD T1 CER pdn VDDP VSS ctl_nand3 wp=0.8u wn=1.2u       ; data-line precharge, released in any access
XPDD pdn PRED_N VDDP VSS ctl_inv wp=3.0u wn=1.5u             ; 40 fF

* Read end: TRE, and KR_N ending WLEN and SEL in a read
* The chain starts at ACC, so an idle cycle (CER=0) toggles nothing past T1.
XS1  ACC  s1   VDDP VSS ctl_dlys                     ; 82 ps
XS2  s1   s2   VDDP VSS ctl_dlys                     ; 82 ps
XS3  s2   s3   VDDP VSS ctl_dlys                     ; 82 ps
XS4  s3   s4   VDDP VSS ctl_dly                      ; 58 ps
XS5  s4   s5   VDDP VSS ctl_dly                      ; 58 ps
XS6  s5   s6   VDDP VSS ctl_dly                      ; 58 ps
XS7  s6   s7   VDDP VSS ctl_inv wp=0.6u wn=0.3u      ; taper
XS8  s7   TSAE VDDP VSS ctl_inv wp=1.6u wn=0.8u      ; SAE gate, TSAS and TRE chains: SAE about 0.55 ns after WLEN
XS9  TSAE s9   VDDP VSS ctl_dly                      ; 58 ps
XS10 s9   TSAS VDDP VSS ctl_dly                      ; 58 ps: SAS about 0.12 ns after SAE
XS13 TSAE s13  VDDP VSS ctl_inv wp=0.3u wn=0.15u     ; 40 ps
XS14 s13  TRE  VDDP VSS ctl_inv wp=1.0u wn=0.5u      ; KR_N and the write chain: WLEN, SEL fall about 0.25 ns after SAE
XKR TRE WERN KRN VDDP VSS ctl_nand2 wp=0.5u wn=0.6u  ; into the WLEN NAND4 and two SEL NAND3s

* Write chain: starts at TRE only when WER=1, so reads leave it still
XW0 TRE WER w0n VDDP VSS ctl_nand2 wp=0.3u wn=0.3u  ; falls at TRE in a write
XW1  w0n w1     VDDP VSS ctl_dlys                   ; 82 ps
XW2  w1  w2     VDDP VSS ctl_dlys                   ; 82 ps
XW3  w2  w3     VDDP VSS ctl_dlys                   ; 82 ps
XW4  w3  w4     VDDP VSS ctl_dlys                   ; 82 ps
XW5  w4  w5     VDDP VSS ctl_dly                    ; 58 ps
XW6  w5  KWN    VDDP VSS ctl_dly                    ; 58 ps: ends the write WL; WLEN pulse about 1.35 ns at tt
XW9  KWN w9     VDDP VSS ctl_dlys                   ; 82 ps
XW10 w9  w10    VDDP VSS ctl_dlys                   ; 82 ps: WDEN ends about 0.2 ns after WLEN at tt
XW11 w10 w11    VDDP VSS ctl_inv wp=0.3u wn=0.15u   ; 20 ps
XW12 w11 WDENDN VDDP VSS ctl_inv wp=0.3u wn=0.15u   ; 20 ps

* Column selects: on with ACC, off at KR_N (read) or CLKP fall
XC0G ACC A0RN KRN c0n VDDP VSS ctl_nand3 wp=0.6u wn=1.2u
XC0D c0n SEL0   VDDP VSS ctl_inv wp=2.4u wn=1.2u  ; 30 fF: SEL0 edge about 35 ps tt
XC0I c0n c0b    VDDP VSS ctl_inv wp=0.8u wn=0.4u  ; one stage more for SEL0_N
XC0E c0b SEL0_N VDDP VSS ctl_inv wp=2.4u wn=1.2u  ; 30 fF
XC1G ACC A0R KRN c1n VDDP VSS ctl_nand3 wp=0.6u wn=1.2u
XC1D c1n SEL1   VDDP VSS ctl_inv wp=2.4u wn=1.2u  ; 30 fF
XC1I c1n c1b    VDDP VSS ctl_inv wp=0.8u wn=0.4u
XC1E c1b SEL1_N VDDP VSS ctl_inv wp=2.4u wn=1.2u  ; 30 fF

* Word-line enable: on at T2, off at KR_N (read), KW_N (write) or CLKP fall
XWLG ACC T2 KRN KWN wln VDDP VSS ctl_nand4 wp=0.6u wn=1.6u
XWLD wln WLEN VDDP VSS ctl_inv wp=2.4u wn=1.2u  ; 30 fF and the decoder's 16 NAND inputs in the bench load

* Sense enable and latch strobe, reads only, up to CLKP fall
* They take CK, not ACC (TSAE implies ACC): two gates from CLKP fall, so SAS is off well before
* PRED_N, two stages later on CKD, resets SO/SOB.
XSAG CK TSAE WERN saen VDDP VSS ctl_nand3 wp=0.8u wn=1.2u
XSAD saen SAE VDDP VSS ctl_inv wp=3.0u wn=1.5u  ; 40 fF (8 MPSA tails): SAE edge about 35 ps tt
XSSG CK TSAS WERN sasn VDDP VSS ctl_nand3 wp=0.6u wn=1.2u
XSSD sasn SAS VDDP VSS ctl_inv wp=2.4u wn=1.2u  ; 30 fF (8 SR latches)

* Write-driver enable: on with ACC in a write, off after WLEN or at CLKP fall
XWDG ACC WER WDENDN wdg VDDP VSS ctl_nand3 wp=0.6u wn=1.2u
XWDD wdg WDEN VDDP VSS ctl_inv wp=2.4u wn=1.2u  ; 30 fF (8 write drivers)
.ends control
