ota1 characterisation for the loop model, phi2 load, output at 0.8 V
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
vin_src vin_s 0 {vcm}
rvin vin_s vin 1k
ibias vdd ibias 0.5u
xbias vdd vss ibias vbp bias

* PHASES IN PHI2, DECISION 1
vhi hi 0 {vdd}
vlo lo 0 0

* PHI2 LOAD
xcap cs1_l cs1_r cf1_l y1 vss cap_int1
xvin0 vin cs1_l lo hi vdd vss tgate
xvin1 vin cs1_l lo hi vdd vss tgate
xvin2 vin cs1_l lo hi vdd vss tgate
xvin3 vin cs1_l lo hi vdd vss tgate
xrefp0 vrefp cs1_l hi lo vdd vss tgate
xrefp1 vrefp cs1_l hi lo vdd vss tgate
xrefp2 vrefp cs1_l hi lo vdd vss tgate
xrefp3 vrefp cs1_l hi lo vdd vss tgate
xrsoft vrefn vrefn_soft vss sky130_fd_pr__res_high_po w=1 l=60.5
xrefn0 vrefn_soft cs1_l lo vss nswitch
xrefn1 vrefn_soft cs1_l lo vss nswitch
xsamp cs1_r vrefn lo vss nswitch
xxfer cs1_r vgl hi vss nswitch
xplate0 cf1_l vgl hi vss nswitch
xplate1 cf1_l vgl hi vss nswitch
xpark cf1_l vrefn lo vss nswitch
xreset vgl y1 lo hi vdd vss tgate
xtest vdd vss lo hi lo hi hi lo vin vrefn vcm inp1 y1 aout testsw
cpad aout 0 10p
xy2 y1 cs2_l lo hi vdd vss tgate
rcs2 cs2_l vrefn 1k
cw_cf1l cf1_l 0 10f
cw_vgl vgl 0 50f
cw_y1 y1 0 50f

* Fixture: vgl has no DC path in phi2, so 100 MOhm holds it at VREFN. Through 1 TOhm the
* junction leakage at ss_hot took it below ground, where the replica's chopper conducted.
rdc_vgl vgl vrefn 100Meg

* Fixture: a replica OTA loads vgl with the real input capacitance
xrep vdd vss vbp inp_rep vgl y_rep lo hi ota1
rrep_f y_rep y_repf 1G
crep_f y_repf 0 1
vrep_tgt tgt_rep 0 0.8
erep inp_rep vrefn tgt_rep y_repf 1

* DEVICE UNDER TEST
* Every OTA1 of this deck is held in chopper state 0. The one under test takes its state from ech
* and echb, which the offset run in state 1 swaps.
xdut vdd vss vbp inp1 inn y1 ch_dut chb_dut ota1
ech ch_dut 0 hi 0 0
echb chb_dut 0 hi 0 1

* Fixture: DC servo on inn holds y1 at 0.8 V, open above 1 uHz, vac carries the test signal
rsrv_f y1 y_f 1G
csrv_f y_f 0 1
vtgt tgt 0 0.8
esrv srv vrefn y_f tgt 1
vac inn srv dc 0 ac 1
* Fixture: AC short on y1, 1 F only for the input capacitance run
cshort y1 0 1e-21

* NOISE FIXTURE
* A second OTA with its own bias, y held at 0.8 V by a servo on inn and 3 pF on y, as in the
* noise bench. Its nodes meet the first fixture only at the supplies.
ibias_n vdd ibias_n 0.5u
xbias_n vdd vss ibias_n vbp_n bias
vnoise inp_n 0 dc {vrefn} ac 1
xnoise vdd vss vbp_n inp_n inn_n y_n lo hi ota1
cload_n y_n 0 3p
rsrv_n y_n y_nf 1G
csrv_n y_nf 0 1
vofs_n ofs_n 0 -0.6
esrv_n inn_n ofs_n y_nf 0 1

.control
set noaskquit

* NOISE, BAND TOTAL AND WHITE DENSITY
noise v(y_n) vnoise dec 20 3.9 1000
setplot noise2
let inband = inoise_total
echo "ota1_noise_inband_v = $&inband"
noise v(y_n) vnoise lin 1 300k 300k
setplot noise3
let white = inoise_spectrum
echo "ota1_noise_white = $&white"

* OFFSET AT 0.8 V, BOTH CHOPPER STATES
op
let vos = v(inp1) - v(inn)
echo "ota1_y_v = $&v(y1)"
echo "ota1_vos = $&vos"
alter ech gain = 1
alter echb gain = 0
op
let vos_s1 = v(inp1) - v(inn)
echo "ota1_vos_s1 = $&vos_s1"
alter ech gain = 0
alter echb gain = 1

* GAIN AND UNITY-GAIN FREQUENCY
ac dec 20 0.01 100meg
let avol = v(y1)/(v(inp1) - v(inn))
let gdb = vdb(avol)
let gain = mag(avol[0])
meas ac ugf_hz when gdb=0
echo "ota1_gain = $&gain"
echo "ota1_ugf = $&ugf_hz"

* INPUT CAPACITANCE
* y1 is AC-shorted, so the current into inn at 10 kHz is that of the input capacitance alone,
* without the Miller current of the open-loop output swing.
alter cshort = 1
ac lin 1 10k 10k
let cin = imag(-i(vac)/v(inn))/(2*pi*10e3)
echo "ota1_cin = $&cin"
alter cshort = 1e-21

* CLIP LEVELS, SERVO OFF, DIFFERENTIAL INPUT 50 MV
alter esrv gain = 0
alter vac dc = -0.05
op
echo "ota1_ymax = $&v(y1)"
alter vac dc = 0.05
op
echo "ota1_ymin = $&v(y1)"
.endc
.end
