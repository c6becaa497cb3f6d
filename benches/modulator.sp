modulator from reset, 32 + 128 cycles at a DC input
.include $ROOT/circuits/int1.sp
.include $ROOT/circuits/int2.sp
.include $ROOT/circuits/pamsd.sp
.include $ROOT/benches/sources.inc
.param xin_fs = {xin}
.param vin_dc = {vcm + 0.4*xin_fs}

* INPUT
vvin vin_src 0 {vin_dc}
rvin vin_src vin 100
cvin vin 0 1p

* TEST MODE OFF
vtest test 0 0

* DUT AND LOADS
xdut vdd 0 vin vcm vrefp vrefn ibias clk rst_n test chop aout bs pamsd
cpad aout 0 10p
cbs bs 0 20f

.save v(clk) v(rst_n) v(bs) v(xdut.phi1) v(xdut.phi2) v(chop) v(xdut.ch) v(xdut.y1) v(xdut.vg1) v(xdut.y2) v(xdut.vg2) v(vdd) vvdd#branch v(vrefp_src) vvrefp#branch v(vrefn_src) vvrefn#branch v(vcm_src) vvcm#branch v(vin_src)
.options klu
.tran 50n {162.75*tclk}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata modulator.dat v(clk) v(rst_n) v(bs) v(xdut.phi1) v(xdut.phi2) v(chop) v(xdut.ch) v(xdut.y1) v(xdut.vg1) v(xdut.y2) v(xdut.vg2) v(vdd) i(vvdd) v(vrefp_src) i(vvrefp) v(vrefn_src) i(vvrefn) v(vcm_src) i(vvcm) v(vin_src)
.endc
.end
