* ==================================================================================================
* wdrv.sp: cross-coupled write driver of the data lines
* ==================================================================================================
* Junction areas: the kit subcircuit's, from w and ng (as=0).
* No VDD port, so the PMOS bodies tie to VDDP.

.subckt wdrv D WDEN DL DLB VDDP VSS

* Complement of D
XPI DN D VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; drives two small gates only
XNI DN D VSS  VSS  sg13_lv_nmos w=0.20u l=0.13u  ; near minimum

* Pull-down stacks, data device over the WDEN device
XND1 DLB D    NB  VSS sg13_lv_nmos w=1.00u l=0.13u  ; D=1 pulls DLB: 0.5u as a pair, with the 0.8u select NMOS about 5x the cell's 0.15u pull-up at sf_cold
XNE1 NB  WDEN VSS VSS sg13_lv_nmos w=1.00u l=0.13u  ; same width, so the stack is symmetric
XND0 DL  DN   NA  VSS sg13_lv_nmos w=1.00u l=0.13u  ; D=0 pulls DL: mirror of XND1
XNE0 NA  WDEN VSS VSS sg13_lv_nmos w=1.00u l=0.13u  ; enable of the DL stack

* Cross-coupled hold
* With WDEN=0 the gates sit on the precharged data lines, so the pair is off until a split passes
* |Vtp|, and then holds the winning data line up, in a read too.
XPH1 DL  DLB VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; holds DL while DLB falls; small, so the opposing stack wins
XPH0 DLB DL  VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; holds DLB while DL falls
.ends wdrv
