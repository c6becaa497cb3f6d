ota2 characterisation for the loop model, phi2 load, output at 0.6 V
* KLU breaks .noise, so this deck stays on the Sparse solver
.options sparse

* SUPPLIES, REFERENCES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 50
vcm_src vcm_s 0 {vcm}
rvcm vcm_s vcm 50
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 50
* y1 at its centre, through about the closed-loop output resistance of ota1
vy1_src y1_s 0 0.8
ry1 y1_s y1 1k
ibias vdd ibias 0.5u
xbias vdd vss ibias vbp bias

* PHASES IN PHI2, DECISION 1
vhi hi 0 {vdd}
vlo lo 0 0

* PHI2 LOAD
* Cs2 reaches VREFP through its tgate with d = 1, the heavier load, as in the ota2 loop bench.
xcap cs2_l cs2a_r cs2b_r cf2_l y2 vss cap_int2
xy1 y1 cs2_l lo hi vdd vss tgate
xrefp vrefp cs2_l hi lo vdd vss tgate
xrsoft vrefn vrefn_soft vss sky130_fd_pr__res_high_po w=0.35 l=150
xrefn vrefn_soft cs2_l lo vss nswitch
xsampa cs2a_r vrefn lo vss nswitch
xsampb cs2b_r vcm lo vss nswitch
xxfera cs2a_r vgl hi vss nswitch
xxferb cs2b_r vgl hi vss nswitch
xplate cf2_l vgl hi vss nswitch
xpark cf2_l vrefn lo vss nswitch
xreset vgl y2 lo hi vdd vss tgate
xinref vrefn inp2 hi vss nswitch
xincm vcm inp2 lo hi vdd vss tgate
cw_cf2l cf2_l 0 5f
cw_vgl vgl 0 50f
cw_y2 y2 0 50f
cw_inp2 inp2 0 5f
* comparator on y2, precharged as in phi2
xcmp vdd vss y2 vcm lo lo cmp_d cmp_db comparator
ccmp_d cmp_d 0 80f
ccmp_db cmp_db 0 80f

* Fixture: vgl has no DC path in phi2, so 1 TOhm holds it at VREFN
rdc_vgl vgl vrefn 1T

* Fixture: a replica OTA loads vgl with the real input capacitance
xrep vdd vss vbp inp_rep vgl y_rep ota2
rrep_f y_rep y_repf 1G
crep_f y_repf 0 1
vrep_tgt tgt_rep 0 0.6
erep inp_rep vrefn tgt_rep y_repf 1

* DEVICE UNDER TEST
xdut vdd vss vbp inp2 inn y2 ota2

* Fixture: DC servo on inn holds y2 at 0.6 V, open above 1 uHz, vac carries the test signal
rsrv_f y2 y_f 1G
csrv_f y_f 0 1
vtgt tgt 0 0.6
esrv srv vrefn y_f tgt 1
vac inn srv dc 0 ac 1
* Fixture: AC short on y2, 1 F only for the input capacitance run
cshort y2 0 1e-21

* NOISE FIXTURE
* A second OTA with its own bias, y held at 0.6 V by a servo on inn and 3 pF on y. Its nodes
* meet the first fixture only at the supplies.
ibias_n vdd ibias_n 0.5u
xbias_n vdd vss ibias_n vbp_n bias
vnoise inp_n 0 dc {vrefn} ac 1
xnoise vdd vss vbp_n inp_n inn_n y_n ota2
cload_n y_n 0 3p
rsrv_n y_n y_nf 1G
csrv_n y_nf 0 1
vofs_n ofs_n 0 -0.4
esrv_n inn_n ofs_n y_nf 0 1

.control
set noaskquit

* NOISE, BAND TOTAL AND WHITE DENSITY
noise v(y_n) vnoise dec 20 3.9 1000
setplot noise2
let inband = inoise_total
echo "ota2_noise_inband_v = $&inband"
noise v(y_n) vnoise lin 1 300k 300k
setplot noise3
let white = inoise_spectrum
echo "ota2_noise_white = $&white"

* OFFSET AT 0.6 V
op
let vos = v(inp2) - v(inn)
echo "ota2_y_v = $&v(y2)"
echo "ota2_vos = $&vos"

* GAIN AND UNITY-GAIN FREQUENCY
ac dec 20 0.01 100meg
let avol = v(y2)/(v(inp2) - v(inn))
let gdb = vdb(avol)
let gain = mag(avol[0])
meas ac ugf_hz when gdb=0
echo "ota2_gain = $&gain"
echo "ota2_ugf = $&ugf_hz"

* INPUT CAPACITANCE
* y2 is AC-shorted, so the current into inn at 10 kHz is that of the input capacitance alone.
alter cshort = 1
ac lin 1 10k 10k
let cin = imag(-i(vac)/v(inn))/(2*pi*10e3)
echo "ota2_cin = $&cin"
alter cshort = 1e-21

* CLIP LEVELS, SERVO OFF, DIFFERENTIAL INPUT 50 MV
alter esrv gain = 0
alter vac dc = -0.05
op
echo "ota2_ymax = $&v(y2)"
alter vac dc = 0.05
op
echo "ota2_ymin = $&v(y2)"
.endc
.end
