* ==================================================================================================
* array_bit_line.sp: bit-line load and crosstalk of the extracted array
* ==================================================================================================

* --------------------------------------------------------------------------------------------------
* Supplies and lines
* --------------------------------------------------------------------------------------------------
VDD VDD 0 {vdd}
VSS VSS 0 0

* Every word line high through the operating point, so that each cell's state is set by its lines,
* then low before BL7 is charged. BL7 is an inner column's, beside BL8 of the next column across the
* mirror line; the other lines are held, so coupling to them counts in full. BL8 floats from VDD,
* precharged, with its cells storing 1 (BLB8 at VSS).
VWL WL 0 PWL(0 {vdd} 0.1n {vdd} 0.2n 0)
IBL 0 BL7 PWL(0 0 0.3n 0 0.32n 10u)  ; charges BL7 at 10 uA once WL is low
.ic v(BL7)=0 v(BL8)={vdd}

* --------------------------------------------------------------------------------------------------
* Array
* --------------------------------------------------------------------------------------------------
XARR VSS VSS VSS VSS VSS VSS VSS BL7 BL8 VSS VSS VSS VSS VSS VSS VSS
+ VDD VDD VDD VDD VDD VDD VDD VDD VSS VDD VDD VDD VDD VDD VDD VDD
+ WL WL WL WL WL WL WL WL WL WL WL WL WL WL WL WL VDD VSS array16x16

* --------------------------------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------------------------------
.save v(BL7) v(BL8) v(VDD)

.control
set num_threads=1
tran 10p 3n

* Between a quarter and three quarters of VDD on BL7: C = I dt / dV, and BL8's move over BL7's
let vsup = v(VDD)[0]
let vlow = 0.25*vsup
let vhigh = 0.75*vsup
meas tran tlow when v(BL7)=$&vlow rise=1
meas tran thigh when v(BL7)=$&vhigh rise=1
meas tran v8low find v(BL8) at=$&tlow
meas tran v8high find v(BL8) at=$&thigh
let cap = 10e-6*(thigh-tlow)/(vhigh-vlow)*1e15
let crosstalk = 100*(v8high-v8low)/(vhigh-vlow)
echo "bl_cap_ff = $&cap"
echo "bl_crosstalk_pct = $&crosstalk"
.endc
.end
