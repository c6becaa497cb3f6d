long record of the whole modulator from reset, -6 dBFS 250 Hz sine
.include $ROOT/circuits/int1.sp
.include $ROOT/circuits/int2.sp
.include $ROOT/circuits/pamsd.sp
.include $ROOT/benches/sources.inc
.param cycles = 4360
.param amplitude = 0.5

* INPUT
* The sine starts at the end of the first sample phase, so that cycle k samples it at (k - 1)
* tclk, as the model does.
vvin vin_src 0 sin({vcm} {0.4*amplitude} 250 {3.5*tclk})
rvin vin_src vin 100
cvin vin 0 1p

* TEST MODE OFF
vtest test 0 0

* DUT AND LOADS
xdut vdd 0 vin vcm vrefp vrefn ibias clk rst_n test chop aout bs pamsd
cpad aout 0 10p
cbs bs 0 20f

.option klu
.save v(clk) v(rst_n) v(bs) v(xdut.y1) v(xdut.vg1) v(xdut.y2) v(xdut.vg2) v(xdut.selp) v(xdut.seln) v(xdut.phi1) v(xdut.phi2) v(vdd) v(vin_src) v(vcm_src) v(vrefp_src) v(vrefn_src)
.tran 50n {(cycles + 3)*tclk}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata long_record.dat v(clk) v(rst_n) v(bs) v(xdut.y1) v(xdut.vg1) v(xdut.y2) v(xdut.vg2) v(xdut.selp) v(xdut.seln) v(xdut.phi1) v(xdut.phi2) v(vdd) v(vin_src) v(vcm_src) v(vrefp_src) v(vrefn_src)
.endc
.end
