* Power-down header of the periphery rail (architecture, Blocks: header; design review R6).
* Ports: PD VDD VDDP VSS. PD = 1 turns the header off and removes VDDP; the array stays on VDD.
* Junction areas: none given; the kit's sg13_lv subcircuit computes as/ad/ps/pd from w and ng (as=0).
* Sizing: the off current at ff_hot (1.32 V, 105 C) sets the width and length. A 10 um sg13_lv PMOS
* with its gate at VDD leaked 64 nA at L = 0.13 um, 16 nA at 0.20 um and 8.8 nA at 0.30 um there
* (operating point, schematic). L = 0.20 um and W = 60 um leak about 94 nA, inside the header's
* 0.3 uA share, and keep the drop at the slow corners small (checked by the access and power benches).
.subckt header PD VDD VDDP VSS
XMH VDDP PD VDD VDD sg13_lv_pmos w=60u l=0.20u ng=20  ; header: 3 um fingers; L above minimum for 4x less leakage
* Periphery decoupling on VDDP: holds the rail during an access (charge from the rail, not the header,
* at each clock edge) and costs no leakage. 25 um x 25 um MIM, about 0.94 pF.
XCD VDDP VSS cap_cmim w=25u l=25u  ; decap: keeps the access-time drop small; charged in wake within the budget
.ends header
