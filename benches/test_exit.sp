modulator leaving test mode, 32 + 128 cycles after test falls at a DC input
.include $ROOT/circuits/int1.sp
.include $ROOT/circuits/int2.sp
.include $ROOT/circuits/pamsd.sp
.include $ROOT/benches/sources.inc

* CHOPPED MODE
.param chop = 1
.param xin_fs = {xin}
.param vin_dc = {vcm + 0.4*xin_fs}

* INPUT
vvin vin_src 0 {vin_dc}
rvin vin_src vin 100
cvin vin 0 1p

* TEST MODE
* test is high from the start and is taken with rst_n at the clk fall at 2.5 cycles, so OTA1 follows
* vin onto the pad for four cycles with clk running. It falls in the clk high phase at 6.25
* cycles and is taken at the fall at 6.5 cycles. Bit 1 is the cycle after that fall, which clkgen
* still holds in reset, and the first phi1 starts at 8 cycles.
vtest test_src 0 pwl(0 {vdd} {6.25*tclk} {vdd} {6.25*tclk + 5n} 0)
rtest test_src test 50

* DUT AND LOADS
xdut vdd 0 vin vcm vrefp vrefn ibias clk rst_n test chop aout bs pamsd
cpad aout 0 10p
cbs bs 0 20f

.save v(clk) v(rst_n) v(test) v(bs) v(xdut.phi1) v(xdut.phi2) v(chop) v(xdut.ch) v(xdut.y1) v(xdut.vg1) v(xdut.y2) v(xdut.vg2) v(vdd) v(vrefp_src) v(vrefn_src) v(vcm_src) v(vin_src)
.options klu
.tran 50n {166.75*tclk}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata test_exit.dat v(clk) v(rst_n) v(test) v(bs) v(xdut.phi1) v(xdut.phi2) v(chop) v(xdut.ch) v(xdut.y1) v(xdut.vg1) v(xdut.y2) v(xdut.vg2) v(vdd) v(vrefp_src) v(vrefn_src) v(vcm_src) v(vin_src)
.endc
.end
