comparator offset from a slow ramp on inp, up then down, one decision a microsecond
* levels, ramp_low and ramp_high come from measure/characterise.py
.param tstrobe = 1u

* SUPPLY, STROBE, CLEAR
vvdd vdd 0 {vdd}
vstrobe strobe_src 0 pulse(0 {vdd} {0.5*tstrobe} 1n 1n {0.5*tstrobe - 1n} {tstrobe})
rstrobe strobe_src strobe 50
vclr clr 0 0

* RAMP
* inp moves from ramp_low to ramp_high about VCM in levels strobes and back. The fine ramp of 4 mV
* in 41 strobes puts successive decisions 98 uV apart and moves 5 uV during one evaluation.
.param ramp_end = {levels*tstrobe}
vinp inp_src 0 pwl(0 {vcm + ramp_low} {ramp_end} {vcm + ramp_high} {2*ramp_end} {vcm + ramp_low})
rinp inp_src inp 1k
cinp inp 0 50f
vinn inn_src 0 {vcm}
rinn inn_src inn 1k
cinn inn 0 50f

* DUT AND LOADS
xdut vdd 0 inp inn strobe clr d db comparator
cd d 0 80f
cdb db 0 80f

.options reltol=1e-7 vntol=1e-9
.options klu
.tran 2n {2*ramp_end} 0 5n
.control
run
set wr_singlescale
set wr_vecnames
linearize v(strobe) v(d) v(inp) v(inn)
wrdata comparator_offset.dat v(strobe) v(d) v(inp) v(inn)
echo "cmp_ramp_done = 1"
.endc
.end
