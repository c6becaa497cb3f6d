comparator decision time at 1 mV and 10 uV, clear, idle current
.param tclk = 3.90625u
.param step = 10n

* SUPPLY, STROBE, CLEAR
* strobe stands for phi1 and rises at (k + 0.5) cycles. clr is high through the first
* evaluation, and again from 5.75 cycles, across a decision of d = 1, to 7.25 cycles. It falls
* only while strobe is low, as rst does.
vvdd vdd 0 {vdd}
vstrobe strobe_src 0 pulse(0 {vdd} {0.5*tclk} 1n 1n 1.92u {tclk})
rstrobe strobe_src strobe 50
vclr clr_src 0 pwl(0 {vdd} {1.25*tclk} {vdd} {1.25*tclk + 5n} 0 {5.75*tclk} 0 {5.75*tclk + 5n} {vdd}
+ {7.25*tclk} {vdd} {7.25*tclk + 5n} 0)
rclr clr_src clr 50

* INPUTS
* inp steps while strobe is low, at (k + 0.25) cycles: +1 mV, -1 mV, +10 uV, -10 uV, then +1 mV.
vinp inp_src 0 pwl(0 {vcm + 1m}
+ {2.25*tclk} {vcm + 1m} {2.25*tclk + step} {vcm - 1m}
+ {3.25*tclk} {vcm - 1m} {3.25*tclk + step} {vcm + 10u}
+ {4.25*tclk} {vcm + 10u} {4.25*tclk + step} {vcm - 10u}
+ {5.25*tclk} {vcm - 10u} {5.25*tclk + step} {vcm + 1m})
rinp inp_src inp 1k
cinp inp 0 50f
vinn inn_src 0 {vcm}
rinn inn_src inn 1k
cinn inn 0 50f

* DUT AND LOADS
xdut vdd 0 inp inn strobe clr d db comparator
cd d 0 80f
cdb db 0 80f

.save v(vdd) v(strobe) v(clr) v(d) v(db) i(vvdd)
* The inputs differ by 10 uV on a 0.6 V level. At reltol=1e-5 the solver error alone turned
* 10 uV decisions over, so the tolerances are two decades tighter than that.
.options reltol=1e-7 vntol=1e-9
.options klu
.tran 1n {7.7*tclk} 0 10n

.control
run

* THRESHOLDS AND WINDOWS
let tclk = 3.90625e-6
let supply = v(vdd)[0]
let half = supply/2
let t1 = 1.4*tclk
let t2 = 2.4*tclk
let t3 = 3.4*tclk
let t4 = 4.4*tclk
let t7 = 7.4*tclk
let t_clear = 5.6*tclk
let t_held = 5.75*tclk + 20e-9
let t_held_end = 7.25*tclk
let t_start_end = 1.25*tclk
let t_resolved = 1.5*tclk + 1e-6
let t_resolved_end = 1.5*tclk + 1.9e-6
let t_precharge = 2*tclk + 0.1e-6
let t_precharge_end = 2.2*tclk
let t_power = 1.25*tclk
let t_power_end = 5.25*tclk

* DECISIONS
meas tran dpos1m trig v(strobe) val=$&half rise=1 td=$&t1 targ v(d) val=$&half rise=1 td=$&t1
meas tran dneg1m trig v(strobe) val=$&half rise=1 td=$&t2 targ v(d) val=$&half fall=1 td=$&t2
meas tran dpos10u trig v(strobe) val=$&half rise=1 td=$&t3 targ v(d) val=$&half rise=1 td=$&t3
meas tran dneg10u trig v(strobe) val=$&half rise=1 td=$&t4 targ v(d) val=$&half fall=1 td=$&t4
meas tran drecover trig v(strobe) val=$&half rise=1 td=$&t7 targ v(d) val=$&half rise=1 td=$&t7

* CLEAR
meas tran dclear trig v(clr) val=$&half rise=1 td=$&t_clear targ v(d) val=$&half fall=1 td=$&t_clear
meas tran dheld max v(d) from=$&t_held to=$&t_held_end
meas tran dstart max v(d) from=0 to=$&t_start_end

* IDLE CURRENT AND POWER
meas tran iresolved avg i(vvdd) from=$&t_resolved to=$&t_resolved_end
meas tran iprecharge avg i(vvdd) from=$&t_precharge to=$&t_precharge_end
meas tran idd avg i(vvdd) from=$&t_power to=$&t_power_end

* FIGURES
let decision_pos_1mv_ns = dpos1m*1e9
let decision_neg_1mv_ns = dneg1m*1e9
let decision_pos_10uv_ns = dpos10u*1e9
let decision_neg_10uv_ns = dneg10u*1e9
let decisions = vector(4)
let decisions[0] = dpos1m
let decisions[1] = dneg1m
let decisions[2] = dpos10u
let decisions[3] = dneg10u
let decision_max_ns = vecmax(decisions)*1e9
let recover_ns = drecover*1e9
let clear_ns = dclear*1e9
let clear_d_max_mv = dheld*1e3
if dstart > dheld
  let clear_d_max_mv = dstart*1e3
end
let idle_current_na = -iresolved*1e9
if -iprecharge > -iresolved
  let idle_current_na = -iprecharge*1e9
end
let power_uw = -idd*supply*1e6
echo "decision_pos_1mv_ns = $&decision_pos_1mv_ns"
echo "decision_neg_1mv_ns = $&decision_neg_1mv_ns"
echo "decision_pos_10uv_ns = $&decision_pos_10uv_ns"
echo "decision_neg_10uv_ns = $&decision_neg_10uv_ns"
echo "decision_max_ns = $&decision_max_ns"
echo "recover_ns = $&recover_ns"
echo "clear_ns = $&clear_ns"
echo "clear_d_max_mv = $&clear_d_max_mv"
echo "idle_current_na = $&idle_current_na"
echo "power_uw = $&power_uw"
.endc
.end
