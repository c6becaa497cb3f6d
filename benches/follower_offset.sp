test-mode follower offset at 0.6 V
.include $ROOT/circuits/int1.sp
.include $ROOT/circuits/int2.sp
.include $ROOT/circuits/pamsd.sp

.include $ROOT/benches/sources.inc

* CHOPPED MODE
.param chop = 1

* INPUT
vvin vin_src 0 {vcm}
rvin vin_src vin 100

* TEST MODE
* a transient, not an operating point, so the test flip-flop takes a defined state
vtst test_src 0 {vdd}
rtst test_src test 50

xdut vdd 0 vin vcm vrefp vrefn ibias clk rst_n test chop aout bs pamsd
cpad aout 0 10p
cbs bs 0 30f

* The average starts 20 us after the clk fall at 2.5 cycles that takes test, the settling time
* that the follower rows allow.
.save v(vin) v(aout)
.options klu
.tran 50n 35u

.control
set num_threads=1
run
meas tran aout_avg avg v(aout) from=30u to=35u
meas tran vin_avg avg v(vin) from=30u to=35u
let offset = 1000*(aout_avg - vin_avg)
echo "offset_mv = $&offset"
.endc
.end
