ota2 slew rate in the integrator configuration of phi2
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
* The joined Cs2 halves fall by 0.8 V from 1.0 V and rise back, through the VREFP switch of
* int2, so y2 rises by about 0.2 V from 0.5 V and falls back.
vstep_src step_s 0 pwl(0 1.0 {t_down} 1.0 {t_down + edge} 0.2 {t_up} 0.2 {t_up + edge} 1.0)
rstep step_s step 100
xsw step cs2_l hi lo vdd vss tgate

* INTEGRATOR
* both Cs2 halves and Cf2 of cap_int2 meet at inn, Cf2 across the OTA
xcap cs2_l inn inn inn y2 vss cap_int2
xinref vrefn inp2 hi vss nswitch
xincm vcm inp2 lo hi vdd vss tgate
cw_inn inn 0 50f
cw_y2 y2 0 50f
cw_inp2 inp2 0 5f
xcmp vdd vss y2 vcm lo lo cmp_d cmp_db comparator
ccmp_d cmp_d 0 80f
ccmp_db cmp_db 0 80f
xdut vdd vss vbp inp2 inn y2 ota2

* Fixture: inn has no DC path, so 1 TOhm from a servo holds y2 at 0.5 V before the first
* step. With 2.5 pF on inn its time constant is 2.5 s.
rsrv_f y2 y_f 1G
csrv_f y_f 0 1
vtgt tgt 0 0.5
esrv srv vrefn y_f tgt 1
rdc inn srv 1T

* KLU took ten times the steps and over a hundred times as long on this deck, so it stays on
* the Sparse solver
.tran 1n {t_up + 2.5u} 0 2n
.control
set noaskquit
set wr_singlescale
set wr_vecnames
run
linearize v(y2) v(cs2_l)
wrdata ota2_slew.dat v(y2) v(cs2_l)
echo "ota2_slew_done = 1"
.endc
.end
