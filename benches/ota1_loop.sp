ota1 loop gain in phi2, phi1 and test mode by Tian probe, in both chopper states

* SUPPLIES, REFERENCES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 50
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 50
vcm_src vcm_s 0 {vcm}
rvcm vcm_s vcm 50
vin_src vin_s 0 {vcm}
rvin vin_s vin 1k
ibias vdd ibias 0.5u
xbias vdd vss ibias vbp bias

* PHASES, SET PER CONFIGURATION BELOW
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi1e phi1e 0 0
vphi2e phi2e 0 {vdd}
vseln seln 0 {vdd}
vselp selp 0 0
vselpb selpb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}
vtm tm 0 0
vtmb tmb 0 {vdd}
vprst prst 0 0
vprstb prstb 0 {vdd}
vcrst crst 0 0
vcrstb crstb 0 {vdd}
vnref nref 0 {vdd}
vnrefb nrefb 0 0

* CHOPPER STATE, SET PER RUN BELOW
vch ch 0 0
vchb chb 0 {vdd}

* FIRST INTEGRATOR AROUND THE PROBE
xcap cs1_l cs1_r cf1_l y1 vss cap_int1
xvin0 vin cs1_l phi1 phi1b vdd vss tgate
xvin1 vin cs1_l phi1 phi1b vdd vss tgate
xvin2 vin cs1_l phi1 phi1b vdd vss tgate
xvin3 vin cs1_l phi1 phi1b vdd vss tgate
xrefp0 vrefp cs1_l selp selpb vdd vss tgate
xrefp1 vrefp cs1_l selp selpb vdd vss tgate
xrefp2 vrefp cs1_l selp selpb vdd vss tgate
xrefp3 vrefp cs1_l selp selpb vdd vss tgate
xrsoft vrefn vrefn_soft vss sky130_fd_pr__res_high_po w=1 l=60.5
xrefn0 vrefn_soft cs1_l seln vss nswitch
xrefn1 vrefn_soft cs1_l seln vss nswitch
xsamp cs1_r vrefn phi1e vss nswitch
xxfer cs1_r vg1 phi2e vss nswitch
xplate0 cf1_l vg1 prstb vss nswitch
xplate1 cf1_l vg1 prstb vss nswitch
xpark cf1_l vrefn prst vss nswitch
xreset vg1 y1 rst rstb vdd vss tgate
xtest vdd vss tm tmb crst crstb nref nrefb vin vrefn vcm inp1 y1 aout testsw
cpad aout 0 10p
* The int1 top-cell wiring is added above .control by benches/ota1_loop_bench.py, from the
* extracted int1 less its extracted leaf cells.

* SECOND INTEGRATOR INPUT
xcap2 cs2_l cs2a_r cs2b_r cf2_l y2 vss cap_int2
xint2_y1 y1 cs2_l phi1 phi1b vdd vss tgate
xint2_refp vrefp cs2_l selp selpb vdd vss tgate
xint2_rsoft vrefn vrefn_soft2 vss sky130_fd_pr__res_high_po w=0.35 l=150
xint2_refn vrefn_soft2 cs2_l seln vss nswitch
xint2_sampa cs2a_r vrefn phi1e vss nswitch
xint2_sampb cs2b_r vcm phi1e vss nswitch
xint2_xfera cs2a_r vg2 phi2e vss nswitch
xint2_xferb cs2b_r vg2 phi2e vss nswitch
xint2_plate cf2_l vg2 prstb vss nswitch
xint2_park cf2_l vrefn prst vss nswitch
rvg2 vg2 vrefn 1k
ry2 y2 vcm 1k

* DEVICE UNDER TEST
xdut vdd vss vbp inp1 vg1 y1_pin ch chb ota1
vsense y1_pin yo 0
* Fixture: AC short on the output, connected only for the gm2 run
cshort yo 0 1e-21

* Fixture: Tian probe, series source vprb and shunt source iprb
vprb y1 yo dc 0 ac 0
iprb 0 y1 dc 0 ac 0

* Fixture: copies of the ota1 Miller network, measured at the corner. The
* deck checks their product against the Rz Cc seen across the real resistor.
vrz_copy rz_a 0 0.1
xrz_copy rz_a 0 0 sky130_fd_pr__res_high_po w=1 l=144
vcc_copy cc_a 0 dc 0 ac 0
xcc_copy cc_a 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
* Fixture: the extraction counts Cc's met4 top plate over its met3 bottom plate as
* 74 fF of wiring beside the MIM (84 aF/um2 on 28.6 x 28.6 um), so the copy carries it too.
ccc_copy cc_a 0 74f

* Fixture: vg1 has no DC path in phi1 and phi2. 1 GOhm to a copy of y1 less
* 0.6 V holds y1 at 0.8 V, with its pole below 20 Hz.
vofs ofs 0 -0.6
eofs ydc ofs y1 0 1
rdc vg1 ydc 1G

.control
set noaskquit
set pm_deg_worst = 1e9
set pm_hold_worst = 1e9
set pm_follower_worst = 1e9
set zero_ratio_worst = 1e9
set zero_valid = 2
op
let vdd_now = v(vdd)
set vddv = $&vdd_now
let vcm_now = v(vcm_s)
set vcmv = $&vcm_now

* BOTH CHOPPER STATES
* Every source that a configuration below alters is set back at the start of each state.
foreach state 0 1
  set suffix = _state$state
  if $state = 0
    alter vch dc = 0
    alter vchb dc = $vddv
  else
    alter vch dc = $vddv
    alter vchb dc = 0
  end
  alter vphi1 dc = 0
  alter vphi1b dc = $vddv
  alter vphi1e dc = 0
  alter vphi2e dc = $vddv
  alter vseln dc = $vddv
  alter vselp dc = 0
  alter vselpb dc = $vddv
  alter vrst dc = 0
  alter vrstb dc = $vddv
  alter vtm dc = 0
  alter vtmb dc = $vddv
  alter vprst dc = 0
  alter vprstb dc = $vddv
  alter vcrst dc = 0
  alter vcrstb dc = $vddv
  alter vnref dc = $vddv
  alter vnrefb dc = 0
  alter vin_src dc = $vcmv
  alter rdc = 1e9
  alter cshort = 1e-21

  * PHI2, CHARGE TRANSFER WITH D = 0
  * VREFN reaches Cs1 through the 20 kOhm of int1, which lifts the feedback factor above
  * 1.9 MHz, so d = 0 and d = 1 are run apart and the worse margin is printed.
  op
  let vdd_now = v(vdd)
  set vddv = $&vdd_now
  let rz = 0.1/abs(i(vrz_copy))
  set rz_ohm = $&rz
  echo "vg_phi2_v$suffix = $&v(vg1)"
  echo "y1_phi2_v$suffix = $&v(y1)"
  alter vprb acmag = 1
  alter iprb acmag = 0
  ac dec 40 10 100meg
  set vplot = $curplot
  alter vprb acmag = 0
  alter iprb acmag = 1
  ac dec 40 10 100meg
  let tv = -{$vplot}.v(yo)/{$vplot}.v(y1)
  let ti = i(vprb)/(1 - i(vprb))
  let tloop = (tv*ti - 1)/(2 + tv + ti)
  let tdb = vdb(tloop)
  let tph = 180/pi*cph(tloop)
  set wr_singlescale
  set wr_vecnames
  if $state = 0
    wrdata ota1_loop_d0.dat tdb tph
  else
    wrdata ota1_loop_d0_state1.dat tdb tph
  end
  meas ac crossover_hz when tdb=0 cross=1
  meas ac crossover_deg find tph at=crossover_hz
  let pm = 180 + crossover_deg
  set pm_d0_deg = $&pm
  set ugf_d0_hz = $&crossover_hz
  let aol = mag({$vplot}.v(yo)/({$vplot}.v(inp1) - {$vplot}.v(vg1)))
  meas ac aol_100k find aol at=100e3
  set aol_100k = $&aol_100k

  * GM2 AND CC AT THE PHI2 OPERATING POINT
  * The output is AC-shorted, so its current against d2 gives gm2, and the
  * voltage across Rz gives the product Rz Cc in place.
  alter cshort = 1
  alter vprb acmag = 1
  alter iprb acmag = 0
  alter vcc_copy acmag = 1
  ac lin 1 100k 100k
  let omega = 2*pi*100e3
  let yout = i(vsense)/v(xdut.d2)
  let kz = (v(xdut.d2) - v(xdut.mz))/v(xdut.mz)
  let gm2 = -real(yout) + imag(yout)*imag(kz)
  let cc = abs(imag(i(vcc_copy)))/omega
  let tau_error = imag(kz)/omega/($rz_ohm*cc) - 1
  let gm1 = omega*$aol_100k*cc
  let zero_hz = 1/(2*pi*cc*($rz_ohm - 1/gm2))
  set gm2_s = $&gm2
  set gm1_s = $&gm1
  set cc_f = $&cc
  set zero_hz = $&zero_hz
  set tau_error = $&tau_error
  alter cshort = 1e-21
  alter vcc_copy acmag = 0

  * PHI2, CHARGE TRANSFER WITH D = 1
  alter vseln dc = 0
  alter vselp dc = $vddv
  alter vselpb dc = 0
  op
  alter vprb acmag = 1
  alter iprb acmag = 0
  ac dec 40 10 100meg
  set vplot = $curplot
  alter vprb acmag = 0
  alter iprb acmag = 1
  ac dec 40 10 100meg
  let tv = -{$vplot}.v(yo)/{$vplot}.v(y1)
  let ti = i(vprb)/(1 - i(vprb))
  let tloop = (tv*ti - 1)/(2 + tv + ti)
  let tdb = vdb(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac crossover_hz when tdb=0 cross=1
  meas ac crossover_deg find tph at=crossover_hz
  let pm = 180 + crossover_deg
  set pm_d1_deg = $&pm
  set ugf_d1_hz = $&crossover_hz
  set pm_deg = $pm_d0_deg
  if $pm_d1_deg < $pm_deg
    set pm_deg = $pm_d1_deg
  end
  set ugf_phi2_hz = $ugf_d0_hz
  if $ugf_d1_hz > $ugf_phi2_hz
    set ugf_phi2_hz = $ugf_d1_hz
  end

  * PHI1, HOLD
  alter vphi1 dc = $vddv
  alter vphi1b dc = 0
  alter vphi1e dc = $vddv
  alter vphi2e dc = 0
  alter vselp dc = 0
  alter vselpb dc = $vddv
  op
  echo "vg_hold_v$suffix = $&v(vg1)"
  echo "y1_hold_v$suffix = $&v(y1)"
  alter vprb acmag = 1
  alter iprb acmag = 0
  ac dec 40 10 100meg
  set vplot = $curplot
  alter vprb acmag = 0
  alter iprb acmag = 1
  ac dec 40 10 100meg
  let tv = -{$vplot}.v(yo)/{$vplot}.v(y1)
  let ti = i(vprb)/(1 - i(vprb))
  let tloop = (tv*ti - 1)/(2 + tv + ti)
  let tdb = vdb(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac crossover_hz when tdb=0 cross=1
  meas ac crossover_deg find tph at=crossover_hz
  let pm = 180 + crossover_deg
  set pm_hold_deg = $&pm
  set ugf_hold_hz = $&crossover_hz

  * TEST MODE FOLLOWER AT BOTH ENDS OF THE STEP
  alter vphi1 dc = 0
  alter vphi1b dc = $vddv
  alter vphi1e dc = 0
  alter vrst dc = $vddv
  alter vrstb dc = 0
  alter vtm dc = $vddv
  alter vtmb dc = 0
  alter vnref dc = 0
  alter vnrefb dc = $vddv
  alter rdc = 1e15
  set pm_follower_deg = 1e9
  set ugf_follower_hz = 0
  foreach level 300 700
    let vin_v = $level/1000
    alter vin_src dc = $&vin_v
    op
    echo "y1_follower_v_$level$suffix = $&v(y1)"
    alter vprb acmag = 1
    alter iprb acmag = 0
    ac dec 40 10 100meg
    set vplot = $curplot
    alter vprb acmag = 0
    alter iprb acmag = 1
    ac dec 40 10 100meg
    let tv = -{$vplot}.v(yo)/{$vplot}.v(y1)
    let ti = i(vprb)/(1 - i(vprb))
    let tloop = (tv*ti - 1)/(2 + tv + ti)
    let tdb = vdb(tloop)
    let tph = 180/pi*cph(tloop)
    meas ac crossover_hz when tdb=0 cross=1
    meas ac crossover_deg find tph at=crossover_hz
    let pm = 180 + crossover_deg
    if pm < $pm_follower_deg
      set pm_follower_deg = $&pm
    end
    if crossover_hz > $ugf_follower_hz
      set ugf_follower_hz = $&crossover_hz
    end
  end

  * RESET, FOLLOWING VCM WITH CF1 PARKED ON VREFN
  * Printed only. The reset loop needs to settle within the cycle, not to meet a margin row.
  alter vtm dc = 0
  alter vtmb dc = $vddv
  alter vprst dc = $vddv
  alter vprstb dc = 0
  alter vcrst dc = $vddv
  alter vcrstb dc = 0
  op
  echo "y1_reset_v$suffix = $&v(y1)"
  alter vprb acmag = 1
  alter iprb acmag = 0
  ac dec 40 10 100meg
  set vplot = $curplot
  alter vprb acmag = 0
  alter iprb acmag = 1
  ac dec 40 10 100meg
  let tv = -{$vplot}.v(yo)/{$vplot}.v(y1)
  let ti = i(vprb)/(1 - i(vprb))
  let tloop = (tv*ti - 1)/(2 + tv + ti)
  let tdb = vdb(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac crossover_hz when tdb=0 cross=1
  meas ac crossover_deg find tph at=crossover_hz
  let pm = 180 + crossover_deg
  set pm_reset_deg = $&pm
  set ugf_reset_hz = $&crossover_hz

  * ZERO AGAINST THE HIGHEST LOOP UGF
  let ugf_max = $ugf_phi2_hz
  if $ugf_hold_hz > ugf_max
    let ugf_max = $ugf_hold_hz
  end
  if $ugf_follower_hz > ugf_max
    let ugf_max = $ugf_follower_hz
  end
  if $ugf_reset_hz > ugf_max
    let ugf_max = $ugf_reset_hz
  end
  let zero_ratio = $zero_hz/ugf_max

  * Effective second pole in phi2, from the margin with d = 1 less the zero's lead; with d = 0
  * the resistor's lead would enter too
  let lag = pi/2 - $pm_d1_deg*pi/180 + atan($ugf_d1_hz/$zero_hz)
  let p2_mhz = $ugf_d1_hz/tan(lag)/1e6

  let ugf_phi2_mhz = $ugf_phi2_hz/1e6
  let ugf_hold_mhz = $ugf_hold_hz/1e6
  let ugf_follower_mhz = $ugf_follower_hz/1e6
  let ugf_reset_mhz = $ugf_reset_hz/1e6
  let gm1_us = $gm1_s*1e6
  let gm2_us = $gm2_s*1e6
  let cc_pf = $cc_f*1e12
  let rz_kohm = $rz_ohm/1e3
  let zero_mhz = $zero_hz/1e6
  echo "pm_deg$suffix = $pm_deg"
  echo "pm_d0_deg$suffix = $pm_d0_deg"
  echo "pm_d1_deg$suffix = $pm_d1_deg"
  echo "pm_hold_deg$suffix = $pm_hold_deg"
  echo "pm_follower_deg$suffix = $pm_follower_deg"
  echo "pm_reset_deg$suffix = $pm_reset_deg"
  echo "ugf_phi2_mhz$suffix = $&ugf_phi2_mhz"
  echo "ugf_hold_mhz$suffix = $&ugf_hold_mhz"
  echo "ugf_follower_mhz$suffix = $&ugf_follower_mhz"
  echo "ugf_reset_mhz$suffix = $&ugf_reset_mhz"
  echo "gm1_us$suffix = $&gm1_us"
  echo "gm2_us$suffix = $&gm2_us"
  echo "p2_mhz$suffix = $&p2_mhz"
  echo "cc_pf$suffix = $&cc_pf"
  echo "rz_kohm$suffix = $&rz_kohm"
  echo "rz_cc_error$suffix = $tau_error"

  * A Miller copy that no longer matches ota1 must not pass, so the zero is
  * left unprinted and the run is void.
  if abs($tau_error) < 0.05
    echo "zero_mhz$suffix = $&zero_mhz"
    echo "zero_ratio$suffix = $&zero_ratio"
    let valid_left = $zero_valid - 1
    set zero_valid = $&valid_left
    if zero_ratio < $zero_ratio_worst
      set zero_ratio_worst = $&zero_ratio
    end
  end

  * WORST OVER THE STATES
  if $pm_deg < $pm_deg_worst
    set pm_deg_worst = $pm_deg
  end
  if $pm_hold_deg < $pm_hold_worst
    set pm_hold_worst = $pm_hold_deg
  end
  if $pm_follower_deg < $pm_follower_worst
    set pm_follower_worst = $pm_follower_deg
  end
end
echo "pm_deg = $pm_deg_worst"
echo "pm_hold_deg = $pm_hold_worst"
echo "pm_follower_deg = $pm_follower_worst"
* A state whose Miller copy failed its check leaves the zero ratio unprinted.
if $zero_valid = 0
  echo "zero_ratio = $zero_ratio_worst"
end
.endc
.end
