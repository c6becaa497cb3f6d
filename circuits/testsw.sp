.subckt testsw vdd vss tm tmb crst crstb nref nrefb vin vrefn vcm inp y1 aout
* OTA1 positive input: VREFN in conversion, vin in test mode, VCM in reset
xinref vrefn inp nref nrefb vdd vss tgate
xinvin vin inp tm tmb vdd vss tgate
xincm vcm inp crst crstb vdd vss tgate

* pad path, taken after the feedback point so the pad is a low-pass outside the loop
xpad y1 ypad tm tmb vdd vss tgate
xiso ypad aout vss sky130_fd_pr__res_high_po w=1 l=60.5
.ends testsw
