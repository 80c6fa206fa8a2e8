* Cross-coupled write driver. Ports: D WDEN DL DLB VDDP VSS.
* WDEN=1: D=1 pulls DLB low, D=0 pulls DL low, each through a two-NMOS stack (data device over
* the WDEN device); the cross-coupled PMOS pair from VDDP holds the other line high.
* WDEN=0: both stacks are off; the PMOS pair's gates sit on the precharged data lines, so it is
* off (Vgs near 0) and only turns on, in the right direction, once a split passes |Vtp| (it then
* keeps the winning data line up during a read).
* The cell has no VDD port: its PMOS bodies tie to VDDP, NMOS bodies to VSS.
* Junction areas: none given; the kit's sg13_lv subcircuit fills as/ad/ps/pd from w and ng (as=0).
.subckt wdrv D WDEN DL DLB VDDP VSS
XPI  DN D VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u  ; local inverter for the complement of D: drives two small gates only
XNI  DN D VSS  VSS  sg13_lv_nmos w=0.20u l=0.13u  ; local inverter, NMOS near minimum
XND1 DLB D  NB VSS sg13_lv_nmos w=1.00u l=0.13u  ; D=1 pulls DLB: two in series act as 0.5u, with the 0.8u select NMOS about 5x the cell's 0.15u pull-up, writes at sf_cold
XNE1 NB WDEN VSS VSS sg13_lv_nmos w=1.00u l=0.13u ; enable device of the DLB stack, same width so the stack is symmetric
XND0 DL DN NA VSS sg13_lv_nmos w=1.00u l=0.13u  ; D=0 pulls DL: mirror of XND1
XNE0 NA WDEN VSS VSS sg13_lv_nmos w=1.00u l=0.13u ; enable device of the DL stack
XPH1 DL  DLB VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ; holds DL at VDDP while DLB is pulled low; small so the NMOS stack on its own side wins easily in a transition
XPH0 DLB DL  VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ; holds DLB at VDDP while DL is pulled low
.ends wdrv
