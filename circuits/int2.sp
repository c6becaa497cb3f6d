.subckt int2 vdd vss vbp y1 vcm vrefp vrefn phi1 phi1b phi1e phi2e selp selpb seln selnb rst rstb prst prstb crst crstb y2 vg2
xcap cs2_l cs2a_r cs2b_r cf2_l y2 vss cap_int2

* left plate
xy1 y1 cs2_l phi1 phi1b vdd vss tgate
xrefp vrefp cs2_l selp selpb vdd vss tgate
* VREFN reaches Cs2 through RSOFT2 for the same reason as in int1. The left plate falls from y1,
* up to 1.45 V, and OTA2 can lift y2 with only its 1 uA output bias.
xrsoft vrefn vrefn_soft vss sky130_fd_pr__res_high_po w=0.35 l=150
xrefn vrefn_soft cs2_l seln vss nswitch

* right plates, CsB samples VCM to centre y1 at 0.8 V
xsampa cs2a_r vrefn phi1e vss nswitch
xsampb cs2b_r vcm phi1e vss nswitch
xxfera cs2a_r vg2 phi2e vss nswitch
xxferb cs2b_r vg2 phi2e vss nswitch

* Cf2 plate, on the virtual ground except in reset
xplate cf2_l vg2 prstb vss nswitch
xpark cf2_l vrefn prst vss nswitch

* short from vg2 to y2
xreset vg2 y2 rst rstb vdd vss tgate

* OTA2 positive input, VCM in reset and VREFN otherwise
xinref vrefn inp2 crstb vss nswitch
xincm vcm inp2 crst crstb vdd vss tgate

xota vdd vss vbp inp2 vg2 y2 ota2

* WIRE LOADS
cw_cs2l cs2_l vss 20f
cw_cs2ar cs2a_r vss 10f
cw_cs2br cs2b_r vss 10f
cw_soft vrefn_soft vss 5f
cw_cf2l cf2_l vss 5f
cw_vg2 vg2 vss 30f
cw_y2 y2 vss 40f
cw_inp2 inp2 vss 5f
.ends int2
