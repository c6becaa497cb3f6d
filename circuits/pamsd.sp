.subckt pamsd vdd vss vin vcm vrefp vrefn ibias clk rst_n test chop aout bs
xbias vdd vss ibias vbp bias
xclk vdd vss clk rst_n test chop phi1 phi1b phi1e phi2 phi2b phi2e rst rstb prst prstb crst crstb nref nrefb tm tmb ch chb clkgen

xint1 vdd vss vbp vin vcm vrefp vrefn phi1 phi1b phi1e phi2e selp selpb seln selnb rst rstb prst prstb crst crstb nref nrefb tm tmb ch chb y1 vg1 aout int1
xint2 vdd vss vbp y1 vcm vrefp vrefn phi1 phi1b phi1e phi2e selp selpb seln selnb rst rstb prst prstb crst crstb y2 vg2 int2

* quantizer and feedback select, bs is the latch output itself
xcmp vdd vss y2 vcm phi1 rst bs db comparator
xdac vdd vss phi2 bs db selp selpb seln selnb dacsel

* WIRE LOADS
cw_vbp vbp vss 20f
cw_phi1 phi1 vss 20f
cw_phi1b phi1b vss 20f
cw_phi1e phi1e vss 15f
cw_phi2e phi2e vss 15f
cw_selp selp vss 15f
cw_selpb selpb vss 15f
cw_seln seln vss 15f
cw_selnb selnb vss 15f
cw_rst rst vss 15f
cw_rstb rstb vss 15f
cw_prst prst vss 10f
cw_prstb prstb vss 10f
cw_crst crst vss 10f
cw_crstb crstb vss 10f
cw_nref nref vss 10f
cw_nrefb nrefb vss 10f
cw_ch ch vss 10f
cw_chb chb vss 10f
cw_y1 y1 vss 30f
cw_bs bs vss 20f
.ends pamsd
