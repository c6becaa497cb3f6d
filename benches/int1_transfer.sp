first integrator charge transfer against the input, d forced
.include $ROOT/circuits/int1.sp
.include $ROOT/circuits/int2.sp
.include $ROOT/benches/sources.inc
* Tight tolerances: the figures are differences of tens of microvolts on y1
.options reltol=1e-6 vntol=1e-8 abstol=1e-14

* MODE
* chopped unless the bench sets chop = 0
.param chop = 1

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
* 0.5 (vin - VREFN) in cycle 3 and down by 0.5 (VREFP - vin) in cycle 4. Every transfer stays in
* OTA1's output range. The chopped mode runs the transfers of cycles 1 and 3 in state 1 and those
* of cycles 2 and 4 in state 0, so the four cycles hold each d in each state.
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

.save v(vg1) v(y1) v(y2) v(phi1) v(phi2e) v(vin_src) v(vrefp_src) v(vrefn_src) v(ch) v(d) v(vdd)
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

* EACH CYCLE IN ITS CHOPPER STATE
* d and the state are read in the middle of the cycle's phi2. The error of cycle k is split at
* 3 ns before the phi1 rise of cycle k + 1, where phi2e has opened Cs1. The phi2 part holds the
* chopper's toggle in the gap before the transfer and the transfer itself, and the phi1 part the
* kick of the next phi1, when Cs2 joins y1.
let t1 = 3.45*tc
let t2 = 4.45*tc
meas tran cf1 find vcf at=$&t1
meas tran cf2 find vcf at=$&t2
meas tran tend1 when v(phi2e)=0.9 fall=1
meas tran tend2 when v(phi2e)=0.9 fall=2
let te1 = tend1 - 20n
let te2 = tend2 - 20n
meas tran vge1 find v(vg1) at=$&te1
meas tran vge2 find v(vg1) at=$&te2
let tq1 = 3.9*tc
let tq2 = 4.9*tc
let tq3 = 5.9*tc
let tq4 = 6.9*tc
meas tran tp1 when v(phi1)=0.9 rise=1 td=$&tq1
meas tran tp2 when v(phi1)=0.9 rise=1 td=$&tq2
meas tran tp3 when v(phi1)=0.9 rise=1 td=$&tq3
meas tran tp4 when v(phi1)=0.9 rise=1 td=$&tq4
let tpre1 = tp1 - 3n
let tpre2 = tp2 - 3n
let tpre3 = tp3 - 3n
let tpre4 = tp4 - 3n
meas tran cfp1 find vcf at=$&tpre1
meas tran cfp2 find vcf at=$&tpre2
meas tran cfp3 find vcf at=$&tpre3
meas tran cfp4 find vcf at=$&tpre4
meas tran y1p1 find v(y1) at=$&tpre1
meas tran y1p2 find v(y1) at=$&tpre2
meas tran y1p3 find v(y1) at=$&tpre3
meas tran y1p4 find v(y1) at=$&tpre4
let tm1 = 3.75*tc
let tm2 = 4.75*tc
let tm3 = 5.75*tc
let tm4 = 6.75*tc
meas tran vddx find v(vdd) at=$&tm1
meas tran chx1 find v(ch) at=$&tm1
meas tran chx2 find v(ch) at=$&tm2
meas tran chx3 find v(ch) at=$&tm3
meas tran chx4 find v(ch) at=$&tm4
meas tran dx1 find v(d) at=$&tm1
meas tran dx2 find v(d) at=$&tm2
meas tran dx3 find v(d) at=$&tm3
meas tran dx4 find v(d) at=$&tm4
let state1 = chx1/vddx
let state2 = chx2/vddx
let state3 = chx3/vddx
let state4 = chx4/vddx
let dk1 = dx1/vddx
let dk2 = dx2/vddx
let dk3 = dx3/vddx
let dk4 = dx4/vddx
let vdac1 = vnx + dk1*(vpx - vnx)
let vdac2 = vnx + dk2*(vpx - vnx)
let vdac3 = vnx + dk3*(vpx - vnx)
let vdac4 = vnx + dk4*(vpx - vnx)
let phi2_error1 = 1000*(cfp1 - cf1) - 500*(vinx - vdac1) - 500*(vge1 - vnx)
let phi2_error2 = 1000*(cfp2 - cf2) - 500*(vinx - vdac2) - 500*(vge2 - vnx)
let phi2_error3 = 1000*(cfp3 - cf3) - 500*(vinx - vdac3) - 500*(vge3 - vnx)
let phi2_error4 = 1000*(cfp4 - cf4) - 500*(vinx - vdac4) - 500*(vge4 - vnx)
let phi1_error1 = 1000*(cf2 - cfp1)
let phi1_error2 = 1000*(cf3 - cfp2)
let phi1_error3 = 1000*(cf4 - cfp3)
let phi1_error4 = 1000*(cf5 - cfp4)
let y1_dac1 = y1p1 - vdac1
let y1_dac2 = y1p2 - vdac2
let y1_dac3 = y1p3 - vdac3
let y1_dac4 = y1p4 - vdac4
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
echo "cycle1_d = $&dk1"
echo "cycle1_ch = $&state1"
echo "cycle1_phi2_error_mv = $&phi2_error1"
echo "cycle1_phi1_error_mv = $&phi1_error1"
echo "cycle1_y1_dac_v = $&y1_dac1"
echo "cycle2_d = $&dk2"
echo "cycle2_ch = $&state2"
echo "cycle2_phi2_error_mv = $&phi2_error2"
echo "cycle2_phi1_error_mv = $&phi1_error2"
echo "cycle2_y1_dac_v = $&y1_dac2"
echo "cycle3_d = $&dk3"
echo "cycle3_ch = $&state3"
echo "cycle3_phi2_error_mv = $&phi2_error3"
echo "cycle3_phi1_error_mv = $&phi1_error3"
echo "cycle3_y1_dac_v = $&y1_dac3"
echo "cycle4_d = $&dk4"
echo "cycle4_ch = $&state4"
echo "cycle4_phi2_error_mv = $&phi2_error4"
echo "cycle4_phi1_error_mv = $&phi1_error4"
echo "cycle4_y1_dac_v = $&y1_dac4"
.endc
.end
