* ==================================================================================================
* array_caps.sp: line capacitance of array_crit against the extracted array
* ==================================================================================================
* Run by tools/array_caps.py, which adds signoff's header and the extracted cells.

* --------------------------------------------------------------------------------------------------
* Cells
* --------------------------------------------------------------------------------------------------
.include ../cells/array_crit.sp

* --------------------------------------------------------------------------------------------------
* Supplies and held lines
* --------------------------------------------------------------------------------------------------
VDD VDD 0 {vdd}
VSS VSS 0 0

* Every cell stores 0, as array_crit's lumps assume: through the operating point each word line is
* high with BL low and BLB high; the word lines then fall and the bit lines rise to VDD, precharged
* as before a read. Lines that are not measured stay held, so coupling to them counts in full.
VWL WL  0 PWL(0 {vdd} 0.2n {vdd} 0.25n 0)
VBL BL  0 PWL(0 0 0.4n 0 0.45n {vdd})

* --------------------------------------------------------------------------------------------------
* Measured lines
* --------------------------------------------------------------------------------------------------
* One line of each netlist at a time, each in its own nanosecond, in 0.1 ns. A bit line falls 0.3 V
* from VDD with its word line low, as in a read (0.37 to 0.53 V of split at SAE); a word line rises
* from VSS to VDD with the bit lines at VDD, as in a read of row 14 or 15.
VDBL14   DBL14   0 PWL(0 0 0.4n 0 0.45n {vdd} 1n {vdd} 1.1n {vdd-0.3} 1.7n {vdd-0.3} 1.8n {vdd})
VDBLB14  DBLB14  0 PWL(0 {vdd} 2n {vdd} 2.1n {vdd-0.3} 2.7n {vdd-0.3} 2.8n {vdd})
VDBL15   DBL15   0 PWL(0 0 0.4n 0 0.45n {vdd} 3n {vdd} 3.1n {vdd-0.3} 3.7n {vdd-0.3} 3.8n {vdd})
VDBLB15  DBLB15  0 PWL(0 {vdd} 4n {vdd} 4.1n {vdd-0.3} 4.7n {vdd-0.3} 4.8n {vdd})
VDWL14   DWL14   0 PWL(0 {vdd} 0.2n {vdd} 0.25n 0 5n 0 5.1n {vdd} 5.7n {vdd} 5.8n 0)
VDWL15   DWL15   0 PWL(0 {vdd} 0.2n {vdd} 0.25n 0 6n 0 6.1n {vdd} 6.7n {vdd} 6.8n 0)
VCBL14   CBL14   0 PWL(0 0 0.4n 0 0.45n {vdd} 1n {vdd} 1.1n {vdd-0.3} 1.7n {vdd-0.3} 1.8n {vdd})
VCBLB14  CBLB14  0 PWL(0 {vdd} 2n {vdd} 2.1n {vdd-0.3} 2.7n {vdd-0.3} 2.8n {vdd})
VCBL15   CBL15   0 PWL(0 0 0.4n 0 0.45n {vdd} 3n {vdd} 3.1n {vdd-0.3} 3.7n {vdd-0.3} 3.8n {vdd})
VCBLB15  CBLB15  0 PWL(0 {vdd} 4n {vdd} 4.1n {vdd-0.3} 4.7n {vdd-0.3} 4.8n {vdd})
VCWL14   CWL14   0 PWL(0 {vdd} 0.2n {vdd} 0.25n 0 5n 0 5.1n {vdd} 5.7n {vdd} 5.8n 0)
VCWL15   CWL15   0 PWL(0 {vdd} 0.2n {vdd} 0.25n 0 6n 0 6.1n {vdd} 6.7n {vdd} 6.8n 0)

* Charge meters: each source's current into 1 fF, 1 V a fC, shorted until the first step. The
* simulator integrates the meter as it does the lines' own charge, so that the figure does not hang
* on the time step as a sum of current samples does (3 % with a 10 ps step and 20 ps ramps).
.model METER_RESET sw vt=0.5 vh=0.1 ron=1 roff=1e15
VRESET RESET 0 PWL(0 1 0.8n 1 0.82n 0)
FDBL14   0 MDBL14   VDBL14   1
CMDBL14   MDBL14   0 1f
SMDBL14   MDBL14   0 RESET 0 METER_RESET
FDBLB14  0 MDBLB14  VDBLB14  1
CMDBLB14  MDBLB14  0 1f
SMDBLB14  MDBLB14  0 RESET 0 METER_RESET
FDBL15   0 MDBL15   VDBL15   1
CMDBL15   MDBL15   0 1f
SMDBL15   MDBL15   0 RESET 0 METER_RESET
FDBLB15  0 MDBLB15  VDBLB15  1
CMDBLB15  MDBLB15  0 1f
SMDBLB15  MDBLB15  0 RESET 0 METER_RESET
FDWL14   0 MDWL14   VDWL14   1
CMDWL14   MDWL14   0 1f
SMDWL14   MDWL14   0 RESET 0 METER_RESET
FDWL15   0 MDWL15   VDWL15   1
CMDWL15   MDWL15   0 1f
SMDWL15   MDWL15   0 RESET 0 METER_RESET
FCBL14   0 MCBL14   VCBL14   1
CMCBL14   MCBL14   0 1f
SMCBL14   MCBL14   0 RESET 0 METER_RESET
FCBLB14  0 MCBLB14  VCBLB14  1
CMCBLB14  MCBLB14  0 1f
SMCBLB14  MCBLB14  0 RESET 0 METER_RESET
FCBL15   0 MCBL15   VCBL15   1
CMCBL15   MCBL15   0 1f
SMCBL15   MCBL15   0 RESET 0 METER_RESET
FCBLB15  0 MCBLB15  VCBLB15  1
CMCBLB15  MCBLB15  0 1f
SMCBLB15  MCBLB15  0 RESET 0 METER_RESET
FCWL14   0 MCWL14   VCWL14   1
CMCWL14   MCWL14   0 1f
SMCWL14   MCWL14   0 RESET 0 METER_RESET
FCWL15   0 MCWL15   VCWL15   1
CMCWL15   MCWL15   0 1f
SMCWL15   MCWL15   0 RESET 0 METER_RESET

* --------------------------------------------------------------------------------------------------
* Arrays
* --------------------------------------------------------------------------------------------------
* The extracted drawn array
XDRAWN BL BL BL BL BL BL BL BL BL BL BL BL BL BL DBL14 DBL15
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD DBLB14 DBLB15
+ WL WL WL WL WL WL WL WL WL WL WL WL WL WL DWL14 DWL15 VDD VSS array16x16

* The lumped array with the extracted bit cells
XCRIT BL BL BL BL BL BL BL BL BL BL BL BL BL BL CBL14 CBL15
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD CBLB14 CBLB15
+ WL WL WL WL WL WL WL WL WL WL WL WL WL WL CWL14 CWL15 VDD VSS array_crit

* --------------------------------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------------------------------
.control
set num_threads=1
tran 1p 7n 0 10p

* Each line's level before and after its step, and its source's charge in C: tools/array_caps.py
* divides them
meas tran v0_drawn_bl14   find v(DBL14)    at=0.95n
meas tran v1_drawn_bl14   find v(DBL14)    at=1.6n
meas tran m0_drawn_bl14   find v(MDBL14)   at=0.95n
meas tran m1_drawn_bl14   find v(MDBL14)   at=1.6n
let q_drawn_bl14    = (m1_drawn_bl14 - m0_drawn_bl14)*1e-15
echo "q_drawn_bl14 = $&q_drawn_bl14"
meas tran v0_drawn_blb14  find v(DBLB14)   at=1.95n
meas tran v1_drawn_blb14  find v(DBLB14)   at=2.6n
meas tran m0_drawn_blb14  find v(MDBLB14)  at=1.95n
meas tran m1_drawn_blb14  find v(MDBLB14)  at=2.6n
let q_drawn_blb14   = (m1_drawn_blb14 - m0_drawn_blb14)*1e-15
echo "q_drawn_blb14 = $&q_drawn_blb14"
meas tran v0_drawn_bl15   find v(DBL15)    at=2.95n
meas tran v1_drawn_bl15   find v(DBL15)    at=3.6n
meas tran m0_drawn_bl15   find v(MDBL15)   at=2.95n
meas tran m1_drawn_bl15   find v(MDBL15)   at=3.6n
let q_drawn_bl15    = (m1_drawn_bl15 - m0_drawn_bl15)*1e-15
echo "q_drawn_bl15 = $&q_drawn_bl15"
meas tran v0_drawn_blb15  find v(DBLB15)   at=3.95n
meas tran v1_drawn_blb15  find v(DBLB15)   at=4.6n
meas tran m0_drawn_blb15  find v(MDBLB15)  at=3.95n
meas tran m1_drawn_blb15  find v(MDBLB15)  at=4.6n
let q_drawn_blb15   = (m1_drawn_blb15 - m0_drawn_blb15)*1e-15
echo "q_drawn_blb15 = $&q_drawn_blb15"
meas tran v0_drawn_wl14   find v(DWL14)    at=4.95n
meas tran v1_drawn_wl14   find v(DWL14)    at=5.6n
meas tran m0_drawn_wl14   find v(MDWL14)   at=4.95n
meas tran m1_drawn_wl14   find v(MDWL14)   at=5.6n
let q_drawn_wl14    = (m1_drawn_wl14 - m0_drawn_wl14)*1e-15
echo "q_drawn_wl14 = $&q_drawn_wl14"
meas tran v0_drawn_wl15   find v(DWL15)    at=5.95n
meas tran v1_drawn_wl15   find v(DWL15)    at=6.6n
meas tran m0_drawn_wl15   find v(MDWL15)   at=5.95n
meas tran m1_drawn_wl15   find v(MDWL15)   at=6.6n
let q_drawn_wl15    = (m1_drawn_wl15 - m0_drawn_wl15)*1e-15
echo "q_drawn_wl15 = $&q_drawn_wl15"
meas tran v0_crit_bl14    find v(CBL14)    at=0.95n
meas tran v1_crit_bl14    find v(CBL14)    at=1.6n
meas tran m0_crit_bl14    find v(MCBL14)   at=0.95n
meas tran m1_crit_bl14    find v(MCBL14)   at=1.6n
let q_crit_bl14     = (m1_crit_bl14 - m0_crit_bl14)*1e-15
echo "q_crit_bl14 = $&q_crit_bl14"
meas tran v0_crit_blb14   find v(CBLB14)   at=1.95n
meas tran v1_crit_blb14   find v(CBLB14)   at=2.6n
meas tran m0_crit_blb14   find v(MCBLB14)  at=1.95n
meas tran m1_crit_blb14   find v(MCBLB14)  at=2.6n
let q_crit_blb14    = (m1_crit_blb14 - m0_crit_blb14)*1e-15
echo "q_crit_blb14 = $&q_crit_blb14"
meas tran v0_crit_bl15    find v(CBL15)    at=2.95n
meas tran v1_crit_bl15    find v(CBL15)    at=3.6n
meas tran m0_crit_bl15    find v(MCBL15)   at=2.95n
meas tran m1_crit_bl15    find v(MCBL15)   at=3.6n
let q_crit_bl15     = (m1_crit_bl15 - m0_crit_bl15)*1e-15
echo "q_crit_bl15 = $&q_crit_bl15"
meas tran v0_crit_blb15   find v(CBLB15)   at=3.95n
meas tran v1_crit_blb15   find v(CBLB15)   at=4.6n
meas tran m0_crit_blb15   find v(MCBLB15)  at=3.95n
meas tran m1_crit_blb15   find v(MCBLB15)  at=4.6n
let q_crit_blb15    = (m1_crit_blb15 - m0_crit_blb15)*1e-15
echo "q_crit_blb15 = $&q_crit_blb15"
meas tran v0_crit_wl14    find v(CWL14)    at=4.95n
meas tran v1_crit_wl14    find v(CWL14)    at=5.6n
meas tran m0_crit_wl14    find v(MCWL14)   at=4.95n
meas tran m1_crit_wl14    find v(MCWL14)   at=5.6n
let q_crit_wl14     = (m1_crit_wl14 - m0_crit_wl14)*1e-15
echo "q_crit_wl14 = $&q_crit_wl14"
meas tran v0_crit_wl15    find v(CWL15)    at=5.95n
meas tran v1_crit_wl15    find v(CWL15)    at=6.6n
meas tran m0_crit_wl15    find v(MCWL15)   at=5.95n
meas tran m1_crit_wl15    find v(MCWL15)   at=6.6n
let q_crit_wl15     = (m1_crit_wl15 - m0_crit_wl15)*1e-15
echo "q_crit_wl15 = $&q_crit_wl15"
.endc
.end
