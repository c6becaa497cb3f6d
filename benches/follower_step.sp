test-mode follower step at the pad, clock running
.include $ROOT/circuits/int1.sp
.include $ROOT/circuits/int2.sp
.include $ROOT/circuits/pamsd.sp

.include $ROOT/benches/sources.inc

* CHOPPED MODE
.param chop = 1

* INPUT, 0.3 to 0.7 V and back with 100 ns edges
vvin vin_src 0 pwl(0 0.3 40u 0.3 40.1u 0.7 80u 0.7 80.1u 0.3 120u 0.3)
rvin vin_src vin 100

* TEST MODE
vtst test_src 0 {vdd}
rtst test_src test 50

* DUT AND PAD
xdut vdd 0 vin vcm vrefp vrefn ibias clk rst_n test chop aout bs pamsd
cpad aout 0 10p
cbs bs 0 30f

.save v(vin_src) v(aout)
.options klu
.tran 20n 120u

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata follower.dat v(vin_src) v(aout)
.endc
.end
