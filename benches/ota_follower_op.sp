ota1 test-mode follower operating point against input level

* SUPPLIES, REFERENCES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 50
vcm_src vcm_s 0 {vcm}
rvcm vcm_s vcm 50
vin_src vin_s 0 0.2
rvin vin_s vin 1k
ibias vdd ibias 0.5u
xbias vdd vss ibias vbp bias

* TEST MODE, EVERY PHASE LOW
vhi hi 0 {vdd}
vlo lo 0 0

* FOLLOWER THROUGH THE RESET SWITCH
xcap cs1_l cs1_r cf1_l y1 vss cap_int1
xxfer cs1_r vg1 lo vss nswitch
xsamp cs1_r vrefn lo vss nswitch
rcs1 cs1_l vrefn 1k
xplate0 cf1_l vg1 hi vss nswitch
xplate1 cf1_l vg1 hi vss nswitch
xpark cf1_l vrefn lo vss nswitch
xreset vg1 y1 hi lo vdd vss tgate
xtest vdd vss hi lo lo hi lo hi vin vrefn vcm inp1 y1 aout testsw
cpad aout 0 10p
* chopper in state 0, as in test mode
xdut vdd vss vbp inp1 vg1 y1 lo hi ota1

* Fixture: copy of the four ota1 tail units, its drain held at the tail node
* of the DUT to read the tail current
vcs_copy cs_copy 0 1
xtail_copy0 cs_copy vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_copy1 cs_copy vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_copy2 cs_copy vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_copy3 cs_copy vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set noaskquit
foreach level 200 300 400 500 600 700 800
  let vin_v = $level/1000
  alter vin_src dc = $&vin_v
  op
  let vcs = v(xdut.cs)
  alter vcs_copy dc = $&vcs
  op
  let tail_vsd = v(vdd) - v(xdut.cs)
  let tail_ua = i(vcs_copy)*1e6
  let error_mv = (v(y1) - v(vin))*1e3
  echo "tail_vsd_$level = $&tail_vsd"
  echo "tail_ua_$level = $&tail_ua"
  echo "follower_error_mv_$level = $&error_mv"
end
.endc
.end
