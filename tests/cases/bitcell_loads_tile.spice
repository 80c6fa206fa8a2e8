* bitcell_loads_tile.spice: known-answer input of tools/bitcell_loads.py, a cut-down extracted tile
.subckt bitcell_tile BL0 BL1 BL2 BLB0 BLB1 BLB2 WL0 WL1 WL2 VDD VSS
X0 VSS xr1c1_qb xr1c1_q VSS sg13_lv_nmos ad=0.114p pd=0.98u as=91.49999f ps=0.98u w=0.6u l=0.13u pre_layout=0
Cw0 BL1 BL2 1.2e-15
Cw1 BL1 VSS 0.9f
Cw2 BL1 WL1 0.3f
Cw3 BLB1 VSS 0.0006p
Cw4 BLB1 xr1c1_qb 3e-16
Cw5 WL1 VSS 2.7f
Cw6 WL0 VSS 5f
Cw7 BL0 VSS 7f
.ends bitcell_tile
