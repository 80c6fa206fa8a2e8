* bitcell_loads_garbled.spice: an extracted tile with a capacitor line cut short
.subckt bitcell_tile BL0 BL1 BL2 BLB0 BLB1 BLB2 WL0 WL1 WL2 VDD VSS
Cw0 BL1 BL2 1.2e-15
Cw1 BL1 VSS
Cw2 BLB1 VSS 0.9f
Cw3 WL1 VSS 2.7f
.ends bitcell_tile
