clkgen phases, non-overlap, reset and test gating, chopper phase, supply current
.param tclk = 3.90625u

* SUPPLY AND INPUTS
* rst_n rises in the clk high phase of cycle 2, test is high from cycle 9.25 to 12.25, and rst_n
* falls again at 14.1 cycles, inside the first phi1 after the post-test reset cycle, to show the
* asynchronous clear. rst_n rises again at 16.25 cycles for 32 counted cycles of the chopper,
* and chop, high from the start, falls at 50.25 cycles.
vvdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n {tclk/2 - 5n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {2.25*tclk} 0 {2.25*tclk + 5n} {vdd} {14.1*tclk} {vdd} {14.1*tclk + 5n} 0
+ {16.25*tclk} 0 {16.25*tclk + 5n} {vdd})
rrst rst_src rst_n 50
vtest test_src 0 pwl(0 0 {9.25*tclk} 0 {9.25*tclk + 5n} {vdd} {12.25*tclk} {vdd} {12.25*tclk + 5n} 0)
rtest test_src test 50
vchop chop_src 0 pwl(0 {vdd} {50.25*tclk} {vdd} {50.25*tclk + 5n} 0)
rchop chop_src chop 50

* DUT AND LOADS
xdut vdd 0 clk rst_n test chop phi1 phi1b phi1e phi2 phi2b phi2e rst rstb prst prstb crst crstb nref nrefb tm tmb ch chb clkgen
cphi1 phi1 0 60f
cphi1b phi1b 0 60f
cphi2 phi2 0 40f
cphi2b phi2b 0 40f
cphi1e phi1e 0 40f
cphi2e phi2e 0 40f
crst rst 0 40f
crstb rstb 0 40f
cprst prst 0 20f
cprstb prstb 0 20f
ccrst crst 0 20f
ccrstb crstb 0 20f
cnref nref 0 20f
cnrefb nrefb 0 20f
ctm tm 0 20f
ctmb tmb 0 20f
cch ch 0 30f
cchb chb 0 30f

.save v(vdd) v(clk) v(rst_n) v(phi1) v(phi1b) v(phi1e) v(phi2) v(phi2b) v(phi2e) v(rst) v(rstb) v(prst) v(prstb)
+ v(crst) v(crstb) v(nref) v(nrefb) v(tm) v(tmb) v(chop) v(ch) v(chb) i(vvdd)
* Edges of well under 1 ns are measured on 10 ns steps, so the truncation error is held tighter.
.options reltol=1e-4
.options klu
.tran 1n {54*tclk} 0 10n

.control
run

* THRESHOLDS AND WINDOWS
* .meas results do not reach the control section, so every measure is made here.
let tclk = 3.90625e-6
let supply = v(vdd)[0]
let half = supply/2
let lo = 0.1*supply
let hi = 0.9*supply
let t_high5 = 5.25*tclk
let t_low5 = 5.75*tclk
let t_release = 2.25*tclk
let t_armed = 2.75*tclk
let t_first = 3*tclk
let t_normal = 7.75*tclk
let t_last = 8.75*tclk
let t_test = 9.5*tclk + 50e-9
let t_test_end = 12.5*tclk
let t_resume = 12.25*tclk
let t_post = 12.5*tclk + 50e-9
let t_post_end = 13.5*tclk
let t_resume_clk = 13.75*tclk
let t_stop = 13.9*tclk
let t_clear = 14.1*tclk + 50e-9
let t_end = 16*tclk
let t_power = 4*tclk
let t_power_end = 8*tclk

* NON-OVERLAP AND EARLY LEAD, CYCLE 5
meas tran t1f when v(phi1)=$&half fall=1 td=$&t_high5
meas tran t2r when v(phi2)=$&half rise=1 td=$&t_high5
meas tran t2f when v(phi2)=$&half fall=1 td=$&t_low5
meas tran t1r when v(phi1)=$&half rise=1 td=$&t_low5
meas tran t1ef when v(phi1e)=$&half fall=1 td=$&t_high5
meas tran t2ef when v(phi2e)=$&half fall=1 td=$&t_low5
meas tran t1er when v(phi1e)=$&half rise=1 td=$&t_low5
meas tran t2er when v(phi2e)=$&half rise=1 td=$&t_high5

* EDGES, CYCLE 5
meas tran r_phi1 trig v(phi1) val=$&lo rise=1 td=$&t_low5 targ v(phi1) val=$&hi rise=1 td=$&t_low5
meas tran f_phi1 trig v(phi1) val=$&hi fall=1 td=$&t_high5 targ v(phi1) val=$&lo fall=1 td=$&t_high5
meas tran r_phi1b trig v(phi1b) val=$&lo rise=1 td=$&t_high5 targ v(phi1b) val=$&hi rise=1 td=$&t_high5
meas tran f_phi1b trig v(phi1b) val=$&hi fall=1 td=$&t_low5 targ v(phi1b) val=$&lo fall=1 td=$&t_low5
meas tran r_phi2 trig v(phi2) val=$&lo rise=1 td=$&t_high5 targ v(phi2) val=$&hi rise=1 td=$&t_high5
meas tran f_phi2 trig v(phi2) val=$&hi fall=1 td=$&t_low5 targ v(phi2) val=$&lo fall=1 td=$&t_low5
meas tran r_phi2b trig v(phi2b) val=$&lo rise=1 td=$&t_low5 targ v(phi2b) val=$&hi rise=1 td=$&t_low5
meas tran f_phi2b trig v(phi2b) val=$&hi fall=1 td=$&t_high5 targ v(phi2b) val=$&lo fall=1 td=$&t_high5
meas tran r_phi1e trig v(phi1e) val=$&lo rise=1 td=$&t_low5 targ v(phi1e) val=$&hi rise=1 td=$&t_low5
meas tran f_phi1e trig v(phi1e) val=$&hi fall=1 td=$&t_high5 targ v(phi1e) val=$&lo fall=1 td=$&t_high5
meas tran r_phi2e trig v(phi2e) val=$&lo rise=1 td=$&t_high5 targ v(phi2e) val=$&hi rise=1 td=$&t_high5
meas tran f_phi2e trig v(phi2e) val=$&hi fall=1 td=$&t_low5 targ v(phi2e) val=$&lo fall=1 td=$&t_low5

* RESET FROM THE START, AND THE FIRST PHI1 AFTER RST_N RISES
meas tran rs_phi1 max v(phi1) from=0 to=$&t_release
meas tran rs_phi1e max v(phi1e) from=0 to=$&t_release
meas tran rs_phi2 max v(phi2) from=0 to=$&t_release
meas tran rs_phi2e max v(phi2e) from=0 to=$&t_release
meas tran rs_rst min v(rst) from=0 to=$&t_release
meas tran ck3 when v(clk)=$&half rise=1 td=$&t_armed
meas tran first1 when v(phi1)=$&half rise=1 td=$&t_release
meas tran pre_phi2 max v(phi2) from=$&t_release to=$&t_first
meas tran pre_phi2e max v(phi2e) from=$&t_release to=$&t_first

* TEST MODE
* The phi1 that is running when test rises must end at its normal time.
meas tran w_normal trig v(phi1) val=$&half rise=1 td=$&t_normal targ v(phi1) val=$&half fall=1 td=$&t_normal
meas tran w_last trig v(phi1) val=$&half rise=1 td=$&t_last targ v(phi1) val=$&half fall=1 td=$&t_last
meas tran ts_phi1 max v(phi1) from=$&t_test to=$&t_stop
meas tran ts_phi1e max v(phi1e) from=$&t_test to=$&t_stop
meas tran ts_phi2 max v(phi2) from=$&t_test to=$&t_stop
meas tran ts_phi2e max v(phi2e) from=$&t_test to=$&t_stop
meas tran ts_rst min v(rst) from=$&t_test to=$&t_post_end
meas tran ts_tm min v(tm) from=$&t_test to=$&t_test_end
meas tran ck13 when v(clk)=$&half rise=1 td=$&t_resume_clk
meas tran resume1 when v(phi1)=$&half rise=1 td=$&t_resume

* ASYNCHRONOUS CLEAR INSIDE A PHASE
meas tran ar_phi1 max v(phi1) from=$&t_clear to=$&t_end
meas tran ar_phi1e max v(phi1e) from=$&t_clear to=$&t_end
meas tran ar_phi2 max v(phi2) from=$&t_clear to=$&t_end
meas tran ar_phi2e max v(phi2e) from=$&t_clear to=$&t_end
meas tran ar_rst min v(rst) from=$&t_clear to=$&t_end

* RESET TO VCM, TEST MODE AND THE CYCLE AFTER IT
* In reset prst and crst are high and nref low. In test mode all three are low. In the cycle after
* test prst and crst are high again, nref and tm low, and rst still high.
meas tran rs_prst min v(prst) from=0 to=$&t_release
meas tran rs_crst min v(crst) from=0 to=$&t_release
meas tran rs_nref max v(nref) from=0 to=$&t_release
meas tran ts_prst max v(prst) from=$&t_test to=$&t_test_end
meas tran ts_crst max v(crst) from=$&t_test to=$&t_test_end
meas tran ts_nref max v(nref) from=$&t_test to=$&t_test_end
meas tran ps_prst min v(prst) from=$&t_post to=$&t_post_end
meas tran ps_crst min v(crst) from=$&t_post to=$&t_post_end
meas tran ps_nref max v(nref) from=$&t_post to=$&t_post_end
meas tran ps_tm max v(tm) from=$&t_post to=$&t_post_end
meas tran ar_prst min v(prst) from=$&t_clear to=$&t_end
meas tran ar_crst min v(crst) from=$&t_clear to=$&t_end
meas tran ar_nref max v(nref) from=$&t_clear to=$&t_end

* RELEASE ORDER, AFTER RST_N AND AFTER TEST
* The short opens, then the plate leaves VREFN, then VCM is let go, then VREFN is taken.
meas tran ra_rst when v(rst)=$&half fall=1 td=$&t_release
meas tran ra_prst when v(prst)=$&half fall=1 td=$&t_release
meas tran ra_prstb when v(prstb)=$&half rise=1 td=$&t_release
meas tran ra_crst when v(crst)=$&half fall=1 td=$&t_release
meas tran ra_nref when v(nref)=$&half rise=1 td=$&t_release
meas tran rb_rst when v(rst)=$&half fall=1 td=$&t_post
meas tran rb_prst when v(prst)=$&half fall=1 td=$&t_post
meas tran rb_prstb when v(prstb)=$&half rise=1 td=$&t_post
meas tran rb_crst when v(crst)=$&half fall=1 td=$&t_post
meas tran rb_nref when v(nref)=$&half rise=1 td=$&t_post
let t_test_fall = 12.4*tclk
meas tran rb_clk when v(clk)=$&half fall=1 td=$&t_test_fall
* test entry: VREFN leaves the OTA1 input before vin is connected
let t_entry = 9.3*tclk
meas tran te_nref when v(nref)=$&half fall=1 td=$&t_entry
meas tran te_tm when v(tm)=$&half rise=1 td=$&t_entry

* SUPPLY CURRENT, FOUR RUNNING CYCLES
meas tran idd avg i(vvdd) from=$&t_power to=$&t_power_end

* RESET RELEASE
let t_release_clk = 2.4*tclk
meas tran ck_fall when v(clk)=$&half fall=1 td=$&t_release_clk
meas tran rst_fall when v(rst)=$&half fall=1 td=$&t_release_clk

* CHOPPER PHASE
* ch must stay low in reset, in test mode, in the cycle after it and while chop is low, and must
* change in the gap after every phi1 of the running loop, from state 0 at a release.
let t_count = 17.25*tclk
let t_count_end = 49.25*tclk
let t_chop_low = 50.6*tclk
let t_chop_end = 54*tclk
let t_second = 16.25*tclk
let t_cycle1 = 3.25*tclk
let t_cycle2 = 4.25*tclk
meas tran ch_rise_first when v(ch)=$&half rise=1 td=$&t_release
meas tran ch_running_cycles when v(ch)=$&half rise=1 td=$&t_second
meas tran ch_reset max v(ch) from=0 to=$&t_first
meas tran ch_test max v(ch) from=$&t_test to=$&t_test_end
meas tran ch_post max v(ch) from=$&t_post to=$&t_post_end
meas tran ch_cleared max v(ch) from=$&t_clear to=$&t_second
meas tran ch_chop_low max v(ch) from=$&t_chop_low to=$&t_chop_end
meas tran chb_chop_low min v(chb) from=$&t_chop_low to=$&t_chop_end
meas tran ck_first_rise when v(clk)=$&half rise=1 td=$&t_first
meas tran ck_second_rise when v(clk)=$&half rise=1 td=$&t_second
meas tran phi1_second when v(phi1)=$&half fall=1 td=$&t_second
* toggles of cycle 1 (to 1) and cycle 2 (to 0), against the gap between phi1 and phi2
meas tran phi1_c1 when v(phi1)=$&half fall=1 td=$&t_cycle1
meas tran phi2_c1 when v(phi2)=$&half rise=1 td=$&t_cycle1
meas tran ch_c1 when v(ch)=$&half rise=1 td=$&t_cycle1
meas tran chb_c1 when v(chb)=$&half fall=1 td=$&t_cycle1
meas tran phi1_c2 when v(phi1)=$&half fall=1 td=$&t_cycle2
meas tran phi2_c2 when v(phi2)=$&half rise=1 td=$&t_cycle2
meas tran ch_c2 when v(ch)=$&half fall=1 td=$&t_cycle2
meas tran chb_c2 when v(chb)=$&half rise=1 td=$&t_cycle2
* edges of ch in 32 running cycles and while chop is low
let n_all = length(time)
let above = v(ch) gt half
let changed = above[1,n_all - 1] ne above[0,n_all - 2]
let t_next = time[1,n_all - 1]
* gt, since > would redirect the output of let
let in_run = (t_next gt t_count) - (t_next gt t_count_end)
let in_low = t_next gt t_chop_low
let in_held = (t_next gt t_test) - (t_next gt t_post_end)
let ch_edges_32 = mean(changed*in_run)*length(changed)
let ch_edges_chop_low = mean(changed*in_low)*length(changed)
let ch_edges_test = mean(changed*in_held)*length(changed)
let held_ch = vector(5)
let held_ch[0] = ch_reset
let held_ch[1] = ch_test
let held_ch[2] = ch_post
let held_ch[3] = ch_cleared
let held_ch[4] = ch_chop_low
let ch_held_max_mv = vecmax(held_ch)*1e3
let chb_chop_low_min_mv = chb_chop_low*1e3
let ch_first_cycle = (ch_rise_first - ck_first_rise)/tclk
let ch_first_after_reset_cycle = (ch_running_cycles - ck_second_rise)/tclk
let ch_second_after_phi1_ns = (ch_running_cycles - phi1_second)*1e9
* Each output must move after phi1 has fallen and before phi2 rises. The break is the time from
* the fall of one output to the rise of the other.
let ch_after_phi1_ns = (ch_c1 - phi1_c1)*1e9
let chb_after_phi1_ns = (chb_c2 - phi1_c2)*1e9
let ch_before_phi2_ns = (phi2_c2 - ch_c2)*1e9
let chb_before_phi2_ns = (phi2_c1 - chb_c1)*1e9
let margins = vector(4)
let margins[0] = (chb_c1 - phi1_c1)*1e9
let margins[1] = (ch_c2 - phi1_c2)*1e9
let margins[2] = (phi2_c1 - ch_c1)*1e9
let margins[3] = (phi2_c2 - chb_c2)*1e9
let ch_gap_margin_ns = vecmin(margins)
let gap_rise = (ch_c1 - chb_c1)*1e9
let gap_fall = (chb_c2 - ch_c2)*1e9
let ch_break_ns = gap_rise
if gap_fall < gap_rise
  let ch_break_ns = gap_fall
end
echo "ch_edges_32 = $&ch_edges_32"
echo "ch_edges_chop_low = $&ch_edges_chop_low"
echo "ch_edges_test = $&ch_edges_test"
echo "ch_held_max_mv = $&ch_held_max_mv"
echo "chb_chop_low_min_mv = $&chb_chop_low_min_mv"
echo "ch_first_cycle = $&ch_first_cycle"
echo "ch_first_after_reset_cycle = $&ch_first_after_reset_cycle"
echo "ch_after_phi1_ns = $&ch_after_phi1_ns"
echo "ch_before_phi2_ns = $&ch_before_phi2_ns"
echo "chb_before_phi2_ns = $&chb_before_phi2_ns"
echo "ch_gap_margin_ns = $&ch_gap_margin_ns"
echo "ch_second_after_phi1_ns = $&ch_second_after_phi1_ns"
echo "chb_after_phi1_ns = $&chb_after_phi1_ns"
echo "ch_break_ns = $&ch_break_ns"

* FIGURES
let rst_release_ns = (rst_fall - ck_fall)*1e9
let reset_on_min_mv = rs_prst*1e3
if rs_crst < rs_prst
  let reset_on_min_mv = rs_crst*1e3
end
if ar_prst*1e3 < reset_on_min_mv
  let reset_on_min_mv = ar_prst*1e3
end
if ar_crst*1e3 < reset_on_min_mv
  let reset_on_min_mv = ar_crst*1e3
end
let post_on_min_mv = ps_prst*1e3
if ps_crst < ps_prst
  let post_on_min_mv = ps_crst*1e3
end
let nref_off = vector(3)
let nref_off[0] = rs_nref
let nref_off[1] = ps_nref
let nref_off[2] = ar_nref
let reset_nref_max_mv = vecmax(nref_off)*1e3
let test_off = vector(3)
let test_off[0] = ts_prst
let test_off[1] = ts_crst
let test_off[2] = ts_nref
let test_reset_max_mv = vecmax(test_off)*1e3
let post_tm_max_mv = ps_tm*1e3
let park_gap = vector(2)
let park_gap[0] = ra_prst - ra_rst
let park_gap[1] = rb_prst - rb_rst
let release_park_ns = vecmin(park_gap)*1e9
let plate_gap = vector(2)
let plate_gap[0] = ra_prstb - ra_prst
let plate_gap[1] = rb_prstb - rb_prst
let release_plate_ns = vecmin(plate_gap)*1e9
let vcm_gap = vector(2)
let vcm_gap[0] = ra_crst - ra_prstb
let vcm_gap[1] = rb_crst - rb_prstb
let release_vcm_ns = vecmin(vcm_gap)*1e9
let ref_gap = vector(2)
let ref_gap[0] = ra_nref - ra_crst
let ref_gap[1] = rb_nref - rb_crst
let release_ref_ns = vecmin(ref_gap)*1e9
let post_cycles = (rb_rst - rb_clk)/tclk
let test_entry_gap_ns = (te_tm - te_nref)*1e9
let nonoverlap12_ns = (t2r - t1f)*1e9
let nonoverlap21_ns = (t1r - t2f)*1e9
let lead1_ns = (t1f - t1ef)*1e9
let lead2_ns = (t2f - t2ef)*1e9
let rise_skew1_ns = (t1r - t1er)*1e9
let rise_skew2_ns = (t2r - t2er)*1e9
let edges = vector(12)
let edges[0] = r_phi1
let edges[1] = f_phi1
let edges[2] = r_phi1b
let edges[3] = f_phi1b
let edges[4] = r_phi2
let edges[5] = f_phi2
let edges[6] = r_phi2b
let edges[7] = f_phi2b
let edges[8] = r_phi1e
let edges[9] = f_phi1e
let edges[10] = r_phi2e
let edges[11] = f_phi2e
let edge_max_ns = vecmax(edges)*1e9
let held = vector(8)
let held[0] = rs_phi1
let held[1] = rs_phi1e
let held[2] = rs_phi2
let held[3] = rs_phi2e
let held[4] = ar_phi1
let held[5] = ar_phi1e
let held[6] = ar_phi2
let held[7] = ar_phi2e
let reset_phase_max_mv = vecmax(held)*1e3
let tested = vector(4)
let tested[0] = ts_phi1
let tested[1] = ts_phi1e
let tested[2] = ts_phi2
let tested[3] = ts_phi2e
let test_phase_max_mv = vecmax(tested)*1e3
let asserted = vector(3)
let asserted[0] = rs_rst
let asserted[1] = ar_rst
let asserted[2] = ts_rst
let reset_rst_min_mv = vecmin(asserted)*1e3
let test_tm_min_mv = ts_tm*1e3
let early_phi2_max_mv = pre_phi2*1e3
if pre_phi2e > pre_phi2
  let early_phi2_max_mv = pre_phi2e*1e3
end
let first_phi1_ns = (first1 - ck3)*1e9
let resume_phi1_ns = (resume1 - ck13)*1e9
let last_phi1_width_ns = (w_last - w_normal)*1e9
let supply_current_ua = -idd*1e6
let power_uw = supply_current_ua*supply
echo "nonoverlap12_ns = $&nonoverlap12_ns"
echo "nonoverlap21_ns = $&nonoverlap21_ns"
echo "lead1_ns = $&lead1_ns"
echo "lead2_ns = $&lead2_ns"
echo "rise_skew1_ns = $&rise_skew1_ns"
echo "rise_skew2_ns = $&rise_skew2_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "reset_phase_max_mv = $&reset_phase_max_mv"
echo "test_phase_max_mv = $&test_phase_max_mv"
echo "reset_rst_min_mv = $&reset_rst_min_mv"
echo "test_tm_min_mv = $&test_tm_min_mv"
echo "early_phi2_max_mv = $&early_phi2_max_mv"
echo "first_phi1_ns = $&first_phi1_ns"
echo "resume_phi1_ns = $&resume_phi1_ns"
echo "last_phi1_width_ns = $&last_phi1_width_ns"
echo "rst_release_ns = $&rst_release_ns"
echo "reset_on_min_mv = $&reset_on_min_mv"
echo "post_on_min_mv = $&post_on_min_mv"
echo "reset_nref_max_mv = $&reset_nref_max_mv"
echo "test_reset_max_mv = $&test_reset_max_mv"
echo "post_tm_max_mv = $&post_tm_max_mv"
echo "release_park_ns = $&release_park_ns"
echo "release_plate_ns = $&release_plate_ns"
echo "release_vcm_ns = $&release_vcm_ns"
echo "release_ref_ns = $&release_ref_ns"
echo "post_cycles = $&post_cycles"
echo "test_entry_gap_ns = $&test_entry_gap_ns"
echo "supply_current_ua = $&supply_current_ua"
echo "power_uw = $&power_uw"

* START FROM ZERO
* Every node starts at 0 V, as after an operating point that failed and fell back to a transient.
* rst_n low must still clear both flip-flops before anything switches.
let t_zero_end = 3.5*tclk
tran 1n $&t_zero_end 0 10n uic
let tclk = 3.90625e-6
let half = v(vdd)[0]/2
let t_settle = 50e-9
let t_release = 2.25*tclk
let t_armed = 2.75*tclk
meas tran zs_phi1 max v(phi1) from=0 to=$&t_release
meas tran zs_phi1e max v(phi1e) from=0 to=$&t_release
meas tran zs_phi2 max v(phi2) from=0 to=$&t_release
meas tran zs_phi2e max v(phi2e) from=0 to=$&t_release
meas tran zs_rst min v(rst) from=$&t_settle to=$&t_release
meas tran zs_prst min v(prst) from=$&t_settle to=$&t_release
meas tran zs_crst min v(crst) from=$&t_settle to=$&t_release
meas tran zs_ck3 when v(clk)=$&half rise=1 td=$&t_armed
meas tran zs_first1 when v(phi1)=$&half rise=1 td=$&t_release
let zero_start = vector(4)
let zero_start[0] = zs_phi1
let zero_start[1] = zs_phi1e
let zero_start[2] = zs_phi2
let zero_start[3] = zs_phi2e
let zero_start_phase_max_mv = vecmax(zero_start)*1e3
let zero_start_rst_min_mv = zs_rst*1e3
if zs_prst < zs_rst
  let zero_start_rst_min_mv = zs_prst*1e3
end
if zs_crst*1e3 < zero_start_rst_min_mv
  let zero_start_rst_min_mv = zs_crst*1e3
end
let zero_start_first_phi1_ns = (zs_first1 - zs_ck3)*1e9
echo "zero_start_phase_max_mv = $&zero_start_phase_max_mv"
echo "zero_start_rst_min_mv = $&zero_start_rst_min_mv"
echo "zero_start_first_phi1_ns = $&zero_start_first_phi1_ns"
.endc
.end
