modulator recovering from an input beyond full scale
.include $ROOT/circuits/int1.sp
.include $ROOT/circuits/int2.sp
.include $ROOT/circuits/pamsd.sp
.include $ROOT/benches/sources.inc

* CHOPPED MODE
.param chop = 1
.param xin_high = 0.9
.param xin_after = 0.5

* INPUT
* xin_high in cycles 1 to 64, which start at 3 cycles, then xin_after from the middle of the phi2 of
* cycle 64, so the phi1 of cycle 65 samples the new level. The window of the average starts at
* bit 97.
vvin vin_src 0 pwl(0 {vcm + 0.4*xin_high} {66.75*tclk} {vcm + 0.4*xin_high} {66.75*tclk + 5n} {vcm + 0.4*xin_after})
rvin vin_src vin 100
cvin vin 0 1p

* TEST MODE OFF
vtest test 0 0

* DUT AND LOADS
xdut vdd 0 vin vcm vrefp vrefn ibias clk rst_n test chop aout bs pamsd
cpad aout 0 10p
cbs bs 0 20f

.save v(clk) v(rst_n) v(bs) v(xdut.y1) v(xdut.vg1) v(xdut.y2) v(xdut.vg2) v(vdd) v(vrefp_src) v(vrefn_src) v(vcm_src) v(vin_src)
.options klu
.tran 50n {225.75*tclk}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata overrange.dat v(clk) v(rst_n) v(bs) v(xdut.y1) v(xdut.vg1) v(xdut.y2) v(xdut.vg2) v(vdd) v(vrefp_src) v(vrefn_src) v(vcm_src) v(vin_src)
.endc
.end
