first integrator charge transfer against the input, d forced
.include $ROOT/circuits/int1.sp
.include $ROOT/circuits/int2.sp
.include $ROOT/benches/sources.inc
* Tight tolerances: the figures are differences of tens of microvolts on y1
.options reltol=1e-6 vntol=1e-8 abstol=1e-14

* INPUT, xin of full scale about VCM
.param xin_fs = {xin}
.param vin_dc = {vcm + 0.4*xin_fs}
vvin vin_src 0 {vin_dc}
rvin vin_src vin 100

* TEST MODE OFF
vtest test 0 0

* FORCED DECISION
* d = 1 in cycle 1, 0 in cycles 2 and 3 and 1 in cycle 4, changed early in phi1. Reset leaves y1
* at VCM, so after cycle 2 y1 sits at vin (0.4 to 0.8 V for xin from -0.5 to +0.5), goes up by
* vin - VREFN in cycle 3 and down by 0.5 (VREFP - vin) in cycle 4. Every transfer stays in OTA1's
* output range.
vd d_src 0 pwl(0 {vdd} {4*tclk + 100n} {vdd} {4*tclk + 105n} 0 {6*tclk + 100n} 0 {6*tclk + 105n} {vdd})
rd d_src d 1k
vdb db_src 0 pwl(0 0 {4*tclk + 100n} 0 {4*tclk + 105n} {vdd} {6*tclk + 100n} {vdd} {6*tclk + 105n} 0)
rdb db_src db 1k

* BLOCKS
xbias vdd 0 ibias vbp bias
xclk vdd 0 clk rst_n test chop phi1 phi1b phi1e phi2 phi2b phi2e rst rstb prst prstb crst crstb nref nrefb tm tmb ch chb clkgen
xdac vdd 0 phi2 d db selp selpb seln selnb dacsel
xint1 vdd 0 vbp vin vcm vrefp vrefn phi1 phi1b phi1e phi2e selp selpb seln selnb rst rstb prst prstb crst crstb nref nrefb tm tmb ch chb y1 vg1 aout int1
xint2 vdd 0 vbp y1 vcm vrefp vrefn phi1 phi1b phi1e phi2e selp selpb seln selnb rst rstb prst prstb crst crstb y2 vg2 int2
cpad aout 0 10p

.save v(vg1) v(y1) v(y2) v(phi2e) v(vin_src) v(vrefp_src) v(vrefn_src)
.options klu
.tran 10n {7.5*tclk}

.control
set num_threads=1
run
let vcf = v(y1) - v(vg1)
* Cycle k starts at (2 + k) tclk with phi1 in its first half, so late in its phi1 Cf1 holds the
* charge of k - 1 transfers. Late in phi1 every phase edge has
* settled, and the charge on Cf1 is read as y1 - vg1, so neither OTA1's offset nor the edge
* kicks of the phase switches enter the transferred charge.
let tc = 3.90625e-6
let ta = 5.45*tc
let tb = 6.45*tc
let tcc = 7.45*tc
meas tran cf3 find vcf at=$&ta
meas tran cf4 find vcf at=$&tb
meas tran cf5 find vcf at=$&tcc
meas tran vgs4 find v(vg1) at=$&tb
meas tran vgs5 find v(vg1) at=$&tcc
* the end of the phi2 of cycle k is the k-th fall of phi2e
meas tran tend3 when v(phi2e)=0.9 fall=3
meas tran tend4 when v(phi2e)=0.9 fall=4
let te3 = tend3 - 20n
let te4 = tend4 - 20n
meas tran vge3 find v(vg1) at=$&te3
meas tran vge4 find v(vg1) at=$&te4
meas tran vgmin0 min v(vg1) from=$&ta to=$&tend3
meas tran vgmin1 min v(vg1) from=$&tb to=$&tend4
meas tran vgmax1 max v(vg1) from=$&tb to=$&tend4
meas tran vinx find v(vin_src) at=$&ta

* RESET LEVELS AND SETTLING TIME
* Cycle 1 strobes y2 at 3 tclk, so both outputs are read just before it.
let t_release = 2.95*tc
meas tran y1reset find v(y1) at=$&t_release
meas tran y2reset find v(y2) at=$&t_release
meas tran phi2e_width trig v(phi2e) val=0.9 rise=3 targ v(phi2e) val=0.9 fall=3
let phi2e_width_us = phi2e_width*1e6
meas tran vpx find v(vrefp_src) at=$&tb
meas tran vnx find v(vrefn_src) at=$&ta
* the change of the Cf1 voltage in cycles 3 (d = 0) and 4 (d = 1), against the ideal
* Cs1/Cf1 (vin - vdac) with Cs1/Cf1 = 1/2
let step_d0 = 1000*(cf4 - cf3)
let step_d1 = 1000*(cf5 - cf4)
let error_d0 = step_d0 - 500*(vinx - vnx)
let error_d1 = step_d1 - 500*(vinx - vpx)
* Cs1 ends phi2 at the virtual ground, not at VREFN, which adds Cs1/Cf1 (vg1 - VREFN) to each
* transfer. What is left is charge that switches inject or that leaks at the virtual ground.
let other_d0 = error_d0 - 500*(vge3 - vnx)
let other_d1 = error_d1 - 500*(vge4 - vnx)
* the virtual ground 20 ns before the end of phi2, against its settled value late in the next phi1
let settle_d0 = 1000*(vge3 - vgs4)
let settle_d1 = 1000*(vge4 - vgs5)
echo "vin_v = $&vinx"
echo "step_d0_mv = $&step_d0"
echo "step_d1_mv = $&step_d1"
echo "transfer_error_d0_mv = $&error_d0"
echo "transfer_error_d1_mv = $&error_d1"
echo "other_error_d0_mv = $&other_d0"
echo "other_error_d1_mv = $&other_d1"
echo "vg_settle_d0_mv = $&settle_d0"
echo "vg_settle_d1_mv = $&settle_d1"
echo "vg_min_d0_v = $&vgmin0"
echo "vg_min_d1_v = $&vgmin1"
echo "vg_max_d1_v = $&vgmax1"
echo "y1_reset_v = $&y1reset"
echo "y2_reset_v = $&y2reset"
echo "phi2e_width_us = $&phi2e_width_us"
.endc
.end
