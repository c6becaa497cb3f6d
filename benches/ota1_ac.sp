ota1 open-loop gain and unity-gain frequency with the phi2 load, in both chopper states

* SUPPLIES, REFERENCES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 50
vcm_src vcm_s 0 {vcm}
rvcm vcm_s vcm 50
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 50
vin_src vin_s 0 {vcm}
rvin vin_s vin 1k
ibias vdd ibias 0.5u
xbias vdd vss ibias vbp bias

* PHASES IN PHI2, DECISION 1
* With d = 0 Cs1 reaches VREFN through the 20 kOhm of int1, which hides it above 2 MHz, so the
* heavier load of d = 1 is the one measured.
vhi hi 0 {vdd}
vlo lo 0 0

* CHOPPER STATE, SET PER RUN BELOW
vch ch 0 0
vchb chb 0 {vdd}

* PHI2 LOAD
xcap cs1_l cs1_r cf1_l y1 vss cap_int1
xvin0 vin cs1_l lo hi vdd vss tgate
xvin1 vin cs1_l lo hi vdd vss tgate
xvin2 vin cs1_l lo hi vdd vss tgate
xvin3 vin cs1_l lo hi vdd vss tgate
xrefp0 vrefp cs1_l hi lo vdd vss tgate
xrefp1 vrefp cs1_l hi lo vdd vss tgate
xrefp2 vrefp cs1_l hi lo vdd vss tgate
xrefp3 vrefp cs1_l hi lo vdd vss tgate
xrsoft vrefn vrefn_soft vss sky130_fd_pr__res_high_po w=1 l=60.5
xrefn0 vrefn_soft cs1_l lo vss nswitch
xrefn1 vrefn_soft cs1_l lo vss nswitch
xsamp cs1_r vrefn lo vss nswitch
xxfer cs1_r vgl hi vss nswitch
xplate0 cf1_l vgl hi vss nswitch
xplate1 cf1_l vgl hi vss nswitch
xpark cf1_l vrefn lo vss nswitch
xreset vgl y1 lo hi vdd vss tgate
xtest vdd vss lo hi lo hi hi lo vin vrefn vcm inp1 y1 aout testsw
cpad aout 0 10p
xy2 y1 cs2_l lo hi vdd vss tgate
rcs2 cs2_l vrefn 1k
cw_cf1l cf1_l 0 10f
cw_vgl vgl 0 50f
cw_y1 y1 0 50f

* Fixture: vgl has no DC path in phi2, so 100 MOhm holds it at VREFN, with its pole near
* 130 Hz, far below the unity-gain frequency. Through 1 TOhm the junction leakage took vgl
* below ground at ss_hot, where the replica's off chopper switch conducted and its servo
* latched with its input at -0.64 V and its output at 1.64 V.
rdc_vgl vgl vrefn 100Meg

* Fixture: a replica OTA loads vgl with the real input capacitance, its output
* held at 0.8 V by its own slow servo.
xrep vdd vss vbp inp_rep vgl y_rep ch chb ota1
rrep_f y_rep y_repf 1G
crep_f y_repf 0 1
vrep_tgt tgt_rep 0 0.8
erep inp_rep vrefn tgt_rep y_repf 1

* DEVICE UNDER TEST
xdut vdd vss vbp inp1 inn y1 ch chb ota1

* Fixture: DC servo on inn holds y1 at vtgt. Its RC of 1e9 s puts the servo
* loop crossover below 1 uHz. vac injects the test signal.
rsrv_f y1 y_f 1G
csrv_f y_f 0 1
vtgt tgt 0 0.8
esrv srv vrefn y_f tgt 1
vac inn srv dc 0 ac 1
* Fixture: the servo on inn has a false solution with inn below ground, where the off chopper
* switches conduct. Without a start at VREFN the operating point found it at 0.3 V in chopper
* state 1 at tt (inn at -0.57 V).
.nodeset v(inn)={vrefn}

.control
set noaskquit
set gain_worst = 1e9
set ugf_worst = 1e9
set levels_missed = 0
op
let vdd_now = v(vdd)
set vddv = $&vdd_now

foreach state 0 1
  reset
  set suffix = _state$state
  if $state = 0
    alter vch dc = 0
    alter vchb dc = $vddv
  else
    alter vch dc = $vddv
    alter vchb dc = 0
  end
  set gain_low = 1e9

  * GAIN AT THREE OUTPUT LEVELS, 0.8 V LAST
  * A level whose servo misses its target leaves the worst figures unprinted.
  foreach level 300 1300 800
    let target = $level/1000
    set target_v = $&target
    alter vtgt dc = $target_v
    op
    echo "y1_v_$level$suffix = $&v(y1)"
    if abs(v(y1) - $target_v) > 0.01
      set levels_missed = 1
    end
    ac dec 20 0.01 100meg
    let avol = v(y1)/(v(inp1) - v(inn))
    let gdb = vdb(avol)
    let g0 = gdb[0]
    echo "gain_db_$level$suffix = $&g0"
    if g0 < $gain_low
      set gain_low = $&g0
    end
  end

  * UNITY-GAIN FREQUENCY AT 0.8 V
  meas ac ugf_hz when gdb=0
  let ugf_mhz = ugf_hz/1e6
  let phase = 180/pi*cph(avol)
  meas ac phase_at_ugf_deg find phase at=ugf_hz
  echo "phase_at_ugf_deg$suffix = $&phase_at_ugf_deg"
  echo "gain_db$suffix = $gain_low"
  echo "ugf_mhz$suffix = $&ugf_mhz"
  if $gain_low < $gain_worst
    set gain_worst = $gain_low
  end
  if ugf_mhz < $ugf_worst
    set ugf_worst = $&ugf_mhz
  end
end
* A level whose servo missed its target leaves the worst figures unprinted, so the run fails.
if $levels_missed = 0
  echo "gain_db = $gain_worst"
  echo "ugf_mhz = $ugf_worst"
end
.endc
.end
