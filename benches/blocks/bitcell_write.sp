* ==================================================================================================
* bitcell_write.sp: writability of the bit cell
* ==================================================================================================
* Junction areas: the kit subcircuit's, from w (as=0).

* --------------------------------------------------------------------------------------------------
* Supplies
* --------------------------------------------------------------------------------------------------
VDD VDD 0 {vdd}
VSS VSS 0 0

* --------------------------------------------------------------------------------------------------
* Write
* --------------------------------------------------------------------------------------------------
* The cell stores 1; BL is pulled to 0 by a driver NMOS, BLB held at VDD, and WL pulsed for 0.8 ns from
* a kit buffer on VDDP at its lowest, 60 mV under VDD: the weaker write.
VBLB BLB 0 {vdd}
VDRI DRI 0 PWL(0 0 0.3n 0 0.4n {vdd})
XBD DRG DRI VDD VSS sg13g2_buf_2
XMD BL  DRG VSS VSS sg13_lv_nmos w=1u l=0.13u  ; write driver pull-down, 1 um
XCBL BL VSS cparasitic c=8f                    ; BL wire, 16 cells x 0.5 fF
VWLI WLI  0 PULSE(0 {vdd-0.06} 1n 100p 100p 0.8n 20n)
VDDP VDDP 0 {vdd-0.06}  ; periphery rail, its lowest (60 mV under VDD)
XBW WL WLI VDDP VSS sg13g2_buf_8
X1 BL BLB WL VDD VSS bitcell

* --------------------------------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------------------------------
.ic v(x1.q)={vdd} v(x1.qb)=0 v(BL)={vdd}   ; applied in the operating point (no uic)
.save v(WL) v(BL) v(x1.q) v(x1.qb) v(VDDP) v(VDD)

.control
set num_threads=1
tran 10p 4n
* t_write_ns: WL rise at half VDDP to Q falling through half VDD
meas tran vd FIND v(VDDP) AT=0.5n
let half = vd/2
set vdv = $&vd
set halfv = $&half
meas tran vdc FIND v(VDD) AT=0.5n
let halfc = vdc/2
meas tran tw TRIG v(WL) VAL=half RISE=1 TD=0.8n TARG v(x1.q) VAL=halfc FALL=1 TD=0.8n
let t_write_ns = tw*1e9
echo "t_write_ns = $&t_write_ns"
meas tran q FIND v(x1.q) AT=3.9n
meas tran qb FIND v(x1.qb) AT=3.9n
let written = (qb - q) gt 0
echo "written_0p8 = $&written"
* Bisection of the pulse width, 0 to 0.8 ns at the buffer input
* The bounds live in variables because every tran makes a new current plot.
set lov = 0
set hiv = 0.8e-9
set k = 0
repeat 7
  let pw = ($lov + $hiv)/2
  set pwv = $&pw
  alter @vwli[pulse] = [ 0 $vdv 1n 100p 100p $pwv 20n ]
  tran 10p 4n
  meas tran qx FIND v(x1.q) AT=3.9n
  meas tran qbx FIND v(x1.qb) AT=3.9n
  if qbx gt qx
    set hiv = $pwv
  else
    set lov = $pwv
  end
end
* Shortest writing pulse, its width at the cell's WL at half supply
* When even the shortest pulse writes, the figure is the narrowest pulse the buffer makes from 100 ps
* edges (about 0.1 ns): the write is faster still.
alter @vwli[pulse] = [ 0 $vdv 1n 100p 100p $hiv 20n ]
tran 10p 4n
meas tran wlw TRIG v(WL) VAL=$halfv RISE=1 TD=0.8n TARG v(WL) VAL=$halfv FALL=1 TD=0.8n
meas tran qy FIND v(x1.q) AT=3.9n
meas tran qby FIND v(x1.qb) AT=3.9n
let wl_min_ns = wlw*1e9
echo "wl_min_ns = $&wl_min_ns"
let min_written = (qby - qy) gt 0
echo "min_written = $&min_written"
.endc
.end
