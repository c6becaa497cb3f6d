.subckt int1 vdd vss vbp vin vcm vrefp vrefn phi1 phi1b phi1e phi2e selp selpb seln selnb rst rstb prst prstb crst crstb nref nrefb tm tmb ch chb y1 vg1 aout
xcap cs1_l cs1_r cf1_l y1 vss cap_int1

* input switch, four gates for Ron under 40 kOhm at 0.9 V at ss_cold
xvin0 vin cs1_l phi1 phi1b vdd vss tgate
xvin1 vin cs1_l phi1 phi1b vdd vss tgate
xvin2 vin cs1_l phi1 phi1b vdd vss tgate
xvin3 vin cs1_l phi1 phi1b vdd vss tgate

* reference switches, VREFP sized as the input switch
xrefp0 vrefp cs1_l selp selpb vdd vss tgate
xrefp1 vrefp cs1_l selp selpb vdd vss tgate
xrefp2 vrefp cs1_l selp selpb vdd vss tgate
xrefp3 vrefp cs1_l selp selpb vdd vss tgate
* VREFN reaches Cs1 through 20 kOhm (res_high_po 1 x 60.5 um, as the test-mode isolation
* resistor), so the left plate falls with a time constant of about 85 ns (estimated) and OTA1's
* output keeps the virtual ground above -0.2 V at the -6 dBFS peak. Through the switches alone,
* the fall of up to 0.6 V divided onto the virtual ground, which reached -0.3 V and lost charge
* through its forward-biased junctions, more the higher vin. The time constant stays under a
* twelfth of phi2 at ss_hot, with the resistor at its high corner.
xrsoft vrefn vrefn_soft vss sky130_fd_pr__res_high_po w=1 l=60.5
xrefn0 vrefn_soft cs1_l seln vss nswitch
xrefn1 vrefn_soft cs1_l seln vss nswitch

* right plate, early phases at VREFN
xsamp cs1_r vrefn phi1e vss nswitch
xxfer cs1_r vg1 phi2e vss nswitch

* Cf1 plate, on the virtual ground except in reset
* The plate switches sit in series with Cf1 in every phase, so two in parallel keep their pole
* above 40 MHz, far from the phi2 crossover.
xplate0 cf1_l vg1 prstb vss nswitch
xplate1 cf1_l vg1 prstb vss nswitch
xpark cf1_l vrefn prst vss nswitch

* short from vg1 to y1, the follower feedback in reset and test mode
xreset vg1 y1 rst rstb vdd vss tgate

xota vdd vss vbp inp1 vg1 y1 ch chb ota1
xtest vdd vss tm tmb crst crstb nref nrefb vin vrefn vcm inp1 y1 aout testsw

.ends int1
