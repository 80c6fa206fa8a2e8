* ==================================================================================================
* precharge.sp: precharge and equaliser of a line pair
* ==================================================================================================
* Junction areas: the kit subcircuit's, from w and ng (as=0).
* No VDD port (the contract's port list), so the PMOS bodies tie to VDDP.
* On an unselected column it stays on through the access: the bit-line clamp against the
* half-selected cell's read current (about 20-60 uA from tt to ff_hot). The clamped line droops
* 220 to 270 mV in a read (to 0.84 V at ss_hot), 70 mV of it VDDP's sag behind the header; the droop
* lowers the half-selected cell's disturbance, which stays within 3 mV of the selected cell's.

.subckt precharge BL BLB PRE_N VDDP

* Precharge, on while PRE_N is low
XPBL  BL  PRE_N VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u  ; 25 fF from 0 V within 0.3 ns at tt, well inside 5 ns at ss_cold
XPBLB BLB PRE_N VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u  ; mirror of XPBL

* Equaliser
XPEQ  BL  PRE_N BLB  VDDP sg13_lv_pmos w=0.30u l=0.13u  ; removes the residual split; half width, since it only moves charge between the lines
.ends precharge
