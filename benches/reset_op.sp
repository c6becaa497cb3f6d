operating point of both OTAs in reset, following VCM with Cf parked on VREFN

* SUPPLIES, REFERENCES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 50
vcm_src vcm_s 0 {vcm}
rvcm vcm_s vcm 50
vin_src vin_s 0 {vcm}
rvin vin_s vin 1k
ibias vdd ibias 0.5u
xbias vdd vss ibias vbp bias

* RESET, EVERY PHASE LOW
vhi hi 0 {vdd}
vlo lo 0 0

* FIRST INTEGRATOR
xcap1 cs1_l cs1_r cf1_l y1 vss cap_int1
* Fixture: DC path for the left plate of Cs1, whose switches are all open
rcs1 cs1_l vrefn 1k
xsamp1 cs1_r vrefn lo vss nswitch
xxfer1 cs1_r vg1 lo vss nswitch
xplate10 cf1_l vg1 lo vss nswitch
xplate11 cf1_l vg1 lo vss nswitch
xpark1 cf1_l vrefn hi vss nswitch
xreset1 vg1 y1 hi lo vdd vss tgate
xtest vdd vss lo hi hi lo lo hi vin vrefn vcm inp1 y1 aout testsw
cpad aout 0 10p
* chopper in state 0, as in reset
xota1 vdd vss vbp inp1 vg1 y1 lo hi ota1

* SECOND INTEGRATOR
xcap2 cs2_l cs2a_r cs2b_r cf2_l y2 vss cap_int2
* Fixture: DC path for the left plate of Cs2
rcs2 cs2_l vrefn 1k
xsampa cs2a_r vrefn lo vss nswitch
xsampb cs2b_r vcm lo vss nswitch
xxfera cs2a_r vg2 lo vss nswitch
xxferb cs2b_r vg2 lo vss nswitch
xplate2 cf2_l vg2 lo vss nswitch
xpark2 cf2_l vrefn hi vss nswitch
xreset2 vg2 y2 hi lo vdd vss tgate
xinref2 vrefn inp2 lo vss nswitch
xincm2 vcm inp2 hi lo vdd vss tgate
xota2 vdd vss vbp inp2 vg2 y2 ota2

.control
set noaskquit
op
let ota1_tail_vsd = v(vdd) - v(xota1.cs)
let ota2_tail_vsd = v(vdd) - v(xota2.cs)
let cf1 = v(y1) - v(cf1_l)
let cf2 = v(y2) - v(cf2_l)
echo "ota1_tail_vsd_v = $&ota1_tail_vsd"
echo "ota2_tail_vsd_v = $&ota2_tail_vsd"
echo "y1_v = $&v(y1)"
echo "y2_v = $&v(y2)"
echo "cf1_v = $&cf1"
echo "cf2_v = $&cf2"
.endc
.end
