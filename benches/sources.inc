* SUPPLY, BIAS, REFERENCES
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
ibias vdd ibias 0.5u
* 1 pF at each reference pin for its pad and board trace
vvrefp vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 100
cvrefp vrefp 0 1p
vvrefn vrefn_src 0 {vrefn}
rrefn vrefn_src vrefn 100
cvrefn vrefn 0 1p
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100
cvcm vcm 0 1p

* CLOCK AND RESET
* rst_n rises in the clk high phase of the third cycle, so the enable is latched at the fall after
* it and cycle 1 starts at 3 tclk. rst_n low also clears the test flip-flop.
.param tclk = 3.90625u
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n {tclk/2 - 5n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {2.25*tclk} 0 {2.25*tclk + 5n} {vdd})
rrst rst_src rst_n 50

* MODE
* chop = 1 runs the chopped mode, the normal one, and chop = 0 the unchopped mode.
vchop chop_src 0 {chop*vdd}
rchop chop_src chop 50
