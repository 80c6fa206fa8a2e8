* ==================================================================================================
* header.sp: power-down header and decoupling of VDDP
* ==================================================================================================
* Junction areas: the kit subcircuit's, from w and ng (as=0).

.subckt header PD VDD VDDP VSS

* Header
* Sized by its off current at ff_hot (design review R6): a 10 um PMOS with its gate at VDD leaked 64 nA
* at L = 0.13 um, 16 nA at 0.20 um, 8.8 nA at 0.30 um (operating point, schematic).
XMH VDDP PD VDD VDD sg13_lv_pmos w=60u l=0.20u ng=20  ; 3 um fingers, L above minimum for 4x less leakage: about 94 nA at ff_hot, inside the 0.3 uA share; drop checked by access and power

* Decoupling
* Each clock edge draws its charge from here, not through the header, at no cost in leakage.
XCD VDDP VSS cap_cmim w=25u l=25u  ; about 0.94 pF: small drop in an access; charged within the wake budget
.ends header
