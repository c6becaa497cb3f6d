ota1 slew rate in the integrator configuration of phi2
.param t_down = 0.5u
.param t_up = 3u
.param edge = 5n

* SUPPLIES, REFERENCES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 50
vcm_src vcm_s 0 {vcm}
rvcm vcm_s vcm 50
ibias vdd ibias 0.5u
xbias vdd vss ibias vbp bias
vhi hi 0 {vdd}
vlo lo 0 0

* LEFT PLATE STEP
* Cs1's left plate falls by 0.8 V from 1.0 V and rises back, through the four gates of the
* VREFP switch, so y1 rises by about 0.4 V from 0.6 V and falls back.
vstep_src step_s 0 pwl(0 1.0 {t_down} 1.0 {t_down + edge} 0.2 {t_up} 0.2 {t_up + edge} 1.0)
rstep step_s step 100
xsw0 step cs1_l hi lo vdd vss tgate
xsw1 step cs1_l hi lo vdd vss tgate
xsw2 step cs1_l hi lo vdd vss tgate
xsw3 step cs1_l hi lo vdd vss tgate

* INTEGRATOR
* Cs1 and Cf1 of cap_int1 meet at inn, Cf1 across the OTA
xcap cs1_l inn inn y1 vss cap_int1
xtest vdd vss lo hi lo hi hi lo vcm vrefn vcm inp1 y1 aout testsw
cpad aout 0 10p
xy2 y1 cs2_l lo hi vdd vss tgate
rcs2 cs2_l vrefn 1k
cw_inn inn 0 60f
cw_y1 y1 0 50f
* chopper held in state 0
xdut vdd vss vbp inp1 inn y1 lo hi ota1

* Fixture: inn has no DC path, so 1 TOhm from a servo holds y1 at 0.6 V before the first
* step. With 12 pF on inn its time constant is 12 s.
rsrv_f y1 y_f 1G
csrv_f y_f 0 1
vtgt tgt 0 0.6
esrv srv vrefn y_f tgt 1
rdc inn srv 1T

.options klu
.tran 1n {t_up + 2.5u} 0 2n
.control
set noaskquit
set wr_singlescale
set wr_vecnames
run
linearize v(y1) v(cs1_l)
wrdata ota1_slew.dat v(y1) v(cs1_l)
echo "ota1_slew_done = 1"
.endc
.end
