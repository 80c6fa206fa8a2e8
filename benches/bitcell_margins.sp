* ==================================================================================================
* bitcell_margins.sp: read noise margin and write margins of the bit cell
* ==================================================================================================
* The drawn cell's loop cannot be opened, so each half-cell's transfer curve is taken on the intact
* cell: one storage node is forced through 1 ohm and the other is read, while the forced node's own
* inverter only fights the source. The same instance serves every sweep, so each half keeps its own
* mismatch draw.

* --------------------------------------------------------------------------------------------------
* Levels
* --------------------------------------------------------------------------------------------------
* wlsel 0: WL at VDD (read); 1: WL at VDDP less the header's 60 mV drop budget (write). rq and rqb
* close (1 ohm) or open (1 Tohm) the forcing paths; state 1 starts the cell storing Q high.
.param wldrop = 0.06
.param wlsel  = 0
.param rq     = 1e12
.param rqb    = 1e12
.param state  = 1
VDD  VDD  0 {vdd}
VSS  VSS  0 0
VWL  WL   0 {vdd-wldrop*wlsel}
VBL  BL   0 {vdd}
VBLB BLB  0 {vdd}

* --------------------------------------------------------------------------------------------------
* Cell and forcing paths
* --------------------------------------------------------------------------------------------------
XCELL BL BLB WL VDD VSS bitcell
VFQ   FQ  0 0
XRQ   FQ  xcell.q  Rparasitic r={rq}
VFQB  FQB 0 0
XRQB  FQB xcell.qb Rparasitic r={rqb}

* --------------------------------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------------------------------
.nodeset v(xcell.q)={vdd*state} v(xcell.qb)={vdd*(1-state)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
let step = supply/1200
set top = "$&supply"
set stepv = "$&step"

* Butterfly: Q forced, QB read
alterparam rq = 1
reset
dc vfq 0 $top $stepv
wrdata snm_q_forced.txt v(xcell.q) v(xcell.qb)

* Butterfly: QB forced, Q read
alterparam rq = 1e12
alterparam rqb = 1
reset
dc vfqb 0 $top $stepv
wrdata snm_qb_forced.txt v(xcell.q) v(xcell.qb)

* Write through BL: the cell stores Q high
alterparam rqb = 1e12
alterparam wlsel = 1
alterparam state = 1
reset
dc vbl $top 0 -$stepv
wrdata write_bl.txt v(bl) v(xcell.q) v(xcell.qb)

* Write through BLB: the cell stores Q low
alterparam state = 0
reset
dc vblb $top 0 -$stepv
wrdata write_blb.txt v(blb) v(xcell.q) v(xcell.qb)
.endc
.end
