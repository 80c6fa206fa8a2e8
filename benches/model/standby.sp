* ==================================================================================================
* standby.sp: power-down supply current of the always-on blocks
* ==================================================================================================
* Power-down: PD and WLOFF high, VDDP collapsed. One of each block that holds VDD, each on its own
* meter: the header, the decoder, the clock gate, an isolation NOR, a slice and a cell; the macro holds
* eight NORs, eight slices and 256 cells. The periphery's other blocks sit on VDDP alone. CLK is low
* for the first half and high for the second: with WLOFF high the clock gate's internal nodes hold
* still, so the running clock draws no charge from VDD, and whole cycles of a switching CLK read a
* few nA of integration error in its meter.

* --------------------------------------------------------------------------------------------------
* Stimulus
* --------------------------------------------------------------------------------------------------
VSCLK   src_clk   0     PWL(0 0 14.95n 0 15.05n {vdd})
VSPD    src_pd    0     {vdd}
XRCLK   src_clk   clk   Rparasitic r=1000
XWCLK   clk       0     cparasitic c=5f
XRPD    src_pd    pd    Rparasitic r=1000
XWPD    pd        0     cparasitic c=5f
XRWL    src_pd    wloff Rparasitic r=1000
XWWL    wloff     0     cparasitic c=5f

* --------------------------------------------------------------------------------------------------
* Supplies and meters
* --------------------------------------------------------------------------------------------------
VDDS    vdd       0     {vdd}
VMH     vdd       vh    0
VMD     vdd       vd    0
VMG     vdd       vg    0
VMI     vdd       vi    0
VMS     vdd       vs    0
VMA     vdd       va    0

* --------------------------------------------------------------------------------------------------
* Blocks
* --------------------------------------------------------------------------------------------------
XHDR    pd      vh      vddp    0       header
XDEC 0 0 0 0 0 wloff wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vd 0 decoder
XCG     clk     wloff   clkp    vg      0       clkgate
XWCLKP  clkp    0       cparasitic c=57f   ; the flops' and control's clock pins and wire
XI      0       pd      q       vi      0       iso
XCQ     q       0       cparasitic c=22f
XS vddp vddp vddp vddp 0 0 0 0 0 0 0 0 0 0 so sob vddp vs 0 sense_slice
XA      vddp    vddp    wl15    va      0       bitcell
.ic v(vddp)=0 v(xa.q)=0 v(xa.qb)={vdd}

* --------------------------------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------------------------------
.control
set num_threads=1
save v(clk) v(vddp) i(vmh) i(vmd) i(vmg) i(vmi) i(vms) i(vma)
tran 100p 30n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(vddp) i(vmh) i(vmd) i(vmg) i(vmi) i(vms) i(vma)
.endc
.end
