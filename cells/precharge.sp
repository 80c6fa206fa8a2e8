* Precharge and equalise: two precharge PMOS (BL and BLB to VDDP) and one equaliser (BL to BLB).
* Ports: BL BLB PRE_N VDDP. PRE_N low = precharge on. Used on each column's bit lines (PRE0_N, PRE1_N)
* and on the slice's data lines DL/DLB (PRED_N).
* The cell has no VDD port, so its PMOS bodies tie to VDDP (the contract's port list).
* Junction areas: none given; the kit's sg13_lv subcircuit fills as/ad/ps/pd from w and ng (as=0).
* On the bit lines of an unselected column the cell stays on through the access: it is the bit-line
* clamp against the half-selected cell's read current (about 20-60 uA from tt to ff_hot).
.subckt precharge BL BLB PRE_N VDDP
XPBL  BL  PRE_N VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u  ; precharge: restores a 0 V line of about 25 fF within 0.3 ns at tt (well inside 5 ns at ss_cold) and, as a clamp, holds a half-selected line within a few tens of mV of VDDP against the cell current
XPBLB BLB PRE_N VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u  ; precharge, mirror of XPBL
XPEQ  BL  PRE_N BLB  VDDP sg13_lv_pmos w=0.30u l=0.13u  ; equaliser: removes the residual split left by the two precharge devices; half width is enough since it only moves charge between the lines
.ends precharge
