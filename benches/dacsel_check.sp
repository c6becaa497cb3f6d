dacsel outputs for the four combinations of phi2 and d
.param tclk = 3.90625u

* SUPPLY AND INPUTS
* phi2 is high from 0.5 cycles for 1.9 us in each cycle. d rises at 1.25 and falls at 2.25
* cycles, while phi2 is low, as it does after a strobe.
vvdd vdd 0 {vdd}
vphi2 phi2_src 0 pulse(0 {vdd} {0.5*tclk} 1n 1n 1.9u {tclk})
rphi2 phi2_src phi2 50
vd d_src 0 pwl(0 0 {1.25*tclk} 0 {1.25*tclk + 1n} {vdd} {2.25*tclk} {vdd} {2.25*tclk + 1n} 0)
rd d_src d 50
vdb db_src 0 pwl(0 {vdd} {1.25*tclk} {vdd} {1.25*tclk + 1n} 0 {2.25*tclk} 0 {2.25*tclk + 1n} {vdd})
rdb db_src db 50

* DUT AND LOADS
xdut vdd 0 phi2 d db selp selpb seln selnb dacsel
cselp selp 0 40f
cselpb selpb 0 40f
cseln seln 0 40f
cselnb selnb 0 40f

.save v(vdd) v(phi2) v(d) v(selp) v(selpb) v(seln) v(selnb) i(vvdd)
* Edges of well under 1 ns are measured on 10 ns steps, so the truncation error is held tighter.
.options reltol=1e-4
.options klu
.tran 1n {3*tclk} 0 10n

.control
run
let tclk = 3.90625e-6
let supply = v(vdd)[0]
let half = supply/2
let lo = 0.1*supply
let hi = 0.9*supply

* LEVELS IN EACH STATE
* rows: phi2 = 0, d = 0 / phi2 = 1, d = 0 / phi2 = 0, d = 1 / phi2 = 1, d = 1
* columns: selp selpb seln selnb
let at = vector(4)
let at[0] = 0.25*tclk
let at[1] = 0.75*tclk
let at[2] = 1.35*tclk
let at[3] = 1.75*tclk
let expected = vector(16)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 0
let expected[3] = 1
let expected[4] = 0
let expected[5] = 1
let expected[6] = 1
let expected[7] = 0
let expected[8] = 0
let expected[9] = 1
let expected[10] = 0
let expected[11] = 1
let expected[12] = 1
let expected[13] = 0
let expected[14] = 0
let expected[15] = 1
let errors = 0
let worst = 0
let k = 0
while k < 4
  let t = at[k]
  meas tran lp find v(selp) at=$&t
  meas tran lpb find v(selpb) at=$&t
  meas tran ln find v(seln) at=$&t
  meas tran lnb find v(selnb) at=$&t
  let levels = vector(4)
  let levels[0] = lp
  let levels[1] = lpb
  let levels[2] = ln
  let levels[3] = lnb
  let j = 0
  while j < 4
    let miss = abs(levels[j] - expected[4*k + j]*supply)
    if miss > worst
      let worst = miss
    end
    if miss > lo
      let errors = errors + 1
    end
    let j = j + 1
  end
  let k = k + 1
end

* SELECTED REFERENCE IN EACH PHI2 PHASE
* VREFP is selected when selp is high and selpb low, VREFN when seln is high and selnb low. A
* phase is wrong unless it selects exactly the reference that d asks for.
let middles = vector(3)
let middles[0] = 0.75*tclk
let middles[1] = 1.75*tclk
let middles[2] = 2.75*tclk
let select_errors = 0
let k = 0
while k < 3
  let t = middles[k]
  meas tran sd find v(d) at=$&t
  meas tran sp find v(selp) at=$&t
  meas tran spb find v(selpb) at=$&t
  meas tran sn find v(seln) at=$&t
  meas tran snb find v(selnb) at=$&t
  let want_p = 0
  if sd > half
    let want_p = 1
  end
  let got_p = 0
  if sp > half
    if spb < half
      let got_p = 1
    end
  end
  let got_n = 0
  if sn > half
    if snb < half
      let got_n = 1
    end
  end
  if abs(got_p - want_p) + abs(got_n - 1 + want_p) > 0
    let select_errors = select_errors + 1
  end
  let k = k + 1
end

* DELAYS AND EDGES
let t_on = 0.4*tclk
let t_on1 = 1.4*tclk
let t_off = 0.9*tclk
let t_off1 = 1.9*tclk
meas tran dseln trig v(phi2) val=$&half rise=1 td=$&t_on targ v(seln) val=$&half rise=1 td=$&t_on
meas tran dselp trig v(phi2) val=$&half rise=1 td=$&t_on1 targ v(selp) val=$&half rise=1 td=$&t_on1
meas tran r_seln trig v(seln) val=$&lo rise=1 td=$&t_on targ v(seln) val=$&hi rise=1 td=$&t_on
meas tran f_selnb trig v(selnb) val=$&hi fall=1 td=$&t_on targ v(selnb) val=$&lo fall=1 td=$&t_on
meas tran f_seln trig v(seln) val=$&hi fall=1 td=$&t_off targ v(seln) val=$&lo fall=1 td=$&t_off
meas tran r_selnb trig v(selnb) val=$&lo rise=1 td=$&t_off targ v(selnb) val=$&hi rise=1 td=$&t_off
meas tran r_selp trig v(selp) val=$&lo rise=1 td=$&t_on1 targ v(selp) val=$&hi rise=1 td=$&t_on1
meas tran f_selpb trig v(selpb) val=$&hi fall=1 td=$&t_on1 targ v(selpb) val=$&lo fall=1 td=$&t_on1
meas tran f_selp trig v(selp) val=$&hi fall=1 td=$&t_off1 targ v(selp) val=$&lo fall=1 td=$&t_off1
meas tran r_selpb trig v(selpb) val=$&lo rise=1 td=$&t_off1 targ v(selpb) val=$&hi rise=1 td=$&t_off1
let edges = vector(8)
let edges[0] = r_seln
let edges[1] = f_selnb
let edges[2] = f_seln
let edges[3] = r_selnb
let edges[4] = r_selp
let edges[5] = f_selpb
let edges[6] = f_selp
let edges[7] = r_selpb

* SUPPLY, ONE CYCLE OF EACH SELECT
let t_power = 0.25*tclk
let t_power_end = 2.25*tclk
meas tran idd avg i(vvdd) from=$&t_power to=$&t_power_end

* FIGURES
let level_errors = errors
let level_worst_mv = worst*1e3
let select_delay_ns = dselp*1e9
if dseln > dselp
  let select_delay_ns = dseln*1e9
end
let edge_max_ns = vecmax(edges)*1e9
let power_uw = -idd*supply*1e6
echo "level_errors = $&level_errors"
echo "level_worst_mv = $&level_worst_mv"
echo "select_errors = $&select_errors"
echo "select_delay_ns = $&select_delay_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "power_uw = $&power_uw"
.endc
.end
