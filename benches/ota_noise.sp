ota1 input-referred noise in the signal band

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 0.5u
xbias vdd vss ibias vbp bias
vin inp 0 dc {vrefn} ac 1
* chopper held in state 0
vch ch 0 0
vchb chb 0 {vdd}
xdut vdd vss vbp inp inn y ch chb ota1
cload y 0 3p

* Fixture: DC servo holds y at 0.8 V, open above 1 uHz
rsrv_f y y_f 1G
csrv_f y_f 0 1
vofs ofs 0 -0.6
esrv inn ofs y_f 0 1

.control
set noaskquit
op
noise v(y) vin dec 20 3.9 1000
setplot noise2
let inband_uv = inoise_total*1e6
set inband_uv = $&inband_uv
noise v(y) vin lin 1 300k 300k
setplot noise3
let white_nv = inoise_spectrum*1e9
let flicker_uv = sqrt($inband_uv^2 - (white_nv*1e-3)^2*(1000 - 3.9))
echo "inband_uv = $inband_uv"
echo "white_nv = $&white_nv"
echo "flicker_uv = $&flicker_uv"
.endc
.end
