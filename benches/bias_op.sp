bias operating point and quiescent current of bias, ota1 and ota2

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
vdd_bias vdd_b 0 {vdd}
vdd_ota1 vdd_1 0 {vdd}
vdd_ota2 vdd_2 0 {vdd}
vrefn_src vrefn 0 {vrefn}

* BIAS, IBIAS FROM VDD
ibias vdd ibias 0.5u
xbias vdd_b vss ibias vbp bias

* OTAS AT THEIR INTEGRATOR OPERATING POINTS
* Fixture: DC servos set y1 to 0.8 V and y2 to VCM with inp at VREFN
* chopper held in state 0
vch ch 0 0
vchb chb 0 {vdd}
xota1 vdd_1 vss vbp vrefn inn1 y1 ch chb ota1
esrv1 inn1 ofs1 y1 0 1
vofs1 ofs1 0 -0.6
xota2 vdd_2 vss vbp vrefn inn2 y2 ota2
esrv2 inn2 ofs2 y2 0 1
vofs2 ofs2 0 -0.4

.control
set noaskquit
op

* BIAS DEVICES
let vds_ref = v(xbias.ref)
let vds_refc = v(ibias) - v(xbias.ref)
let vds_mir = v(xbias.mir)
let vds_mirc = v(vbp) - v(xbias.mir)
let vsd_dio = v(vdd) - v(vbp)
echo "vds_ref_v = $&vds_ref"
echo "vds_refc_v = $&vds_refc"
echo "vds_mir_v = $&vds_mir"
echo "vds_mirc_v = $&vds_mirc"
echo "vsd_dio_v = $&vsd_dio"
echo "vbp_v = $&v(vbp)"
echo "ibias_v = $&v(ibias)"

* SUPPLY CURRENTS
let diode_ua = -i(vdd_bias)*1e6
let bias_ua = 0.5 + diode_ua
let ota1_ua = -i(vdd_ota1)*1e6
let ota2_ua = -i(vdd_ota2)*1e6
let total_ua = bias_ua + ota1_ua + ota2_ua
let total_uw = total_ua*v(vdd)
echo "diode_ua = $&diode_ua"
echo "bias_ua = $&bias_ua"
echo "ota1_ua = $&ota1_ua"
echo "ota2_ua = $&ota2_ua"
echo "analog_ua = $&total_ua"
echo "analog_uw = $&total_uw"
echo "y1_v = $&v(y1)"
echo "y2_v = $&v(y2)"
.endc
.end
