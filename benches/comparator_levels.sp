comparator decisions against input level, at the modulator solver settings
.param tclk = 3.90625u
.param step = 10n

* SUPPLY, STROBE
vvdd vdd 0 {vdd}
vstrobe strobe_src 0 pulse(0 {vdd} {0.5*tclk} 1n 1n 1.92u {tclk})
rstrobe strobe_src strobe 50
vclr clr 0 0

* INPUTS
* Each level is taken with both signs, from 100 mV down to 30 uV, stepping while strobe is low.
vinp inp_src 0 pwl(0 {vcm + 100m}
+ {1.25*tclk} {vcm + 100m} {1.25*tclk + step} {vcm - 100m}
+ {2.25*tclk} {vcm - 100m} {2.25*tclk + step} {vcm + 30m}
+ {3.25*tclk} {vcm + 30m} {3.25*tclk + step} {vcm - 30m}
+ {4.25*tclk} {vcm - 30m} {4.25*tclk + step} {vcm + 10m}
+ {5.25*tclk} {vcm + 10m} {5.25*tclk + step} {vcm - 10m}
+ {6.25*tclk} {vcm - 10m} {6.25*tclk + step} {vcm + 3m}
+ {7.25*tclk} {vcm + 3m} {7.25*tclk + step} {vcm - 3m}
+ {8.25*tclk} {vcm - 3m} {8.25*tclk + step} {vcm + 1m}
+ {9.25*tclk} {vcm + 1m} {9.25*tclk + step} {vcm - 1m}
+ {10.25*tclk} {vcm - 1m} {10.25*tclk + step} {vcm + 300u}
+ {11.25*tclk} {vcm + 300u} {11.25*tclk + step} {vcm - 300u}
+ {12.25*tclk} {vcm - 300u} {12.25*tclk + step} {vcm + 100u}
+ {13.25*tclk} {vcm + 100u} {13.25*tclk + step} {vcm - 100u}
+ {14.25*tclk} {vcm - 100u} {14.25*tclk + step} {vcm + 30u}
+ {15.25*tclk} {vcm + 30u} {15.25*tclk + step} {vcm - 30u})
rinp inp_src inp 1k
cinp inp 0 50f
vinn inn_src 0 {vcm}
rinn inn_src inn 1k
cinn inn 0 50f

* DUT AND LOADS
xdut vdd 0 inp inn strobe clr d db comparator
cd d 0 80f
cdb db 0 80f

* The modulator bench settings, 50 ns steps and default tolerances, on purpose
.save v(d)
.options klu
.tran 50n {16.5*tclk}

.control
run
let tclk = 3.90625e-6
let half = 0.5*vecmax(v(d))

* DECISIONS
* d is read 1.8 us after each strobe rise, and must be high for the positive input of a pair.
let wrong = vector(8)
let k = 0
while k < 8
  let t_pos = (2*k + 0.5)*tclk + 1.8e-6
  let t_neg = (2*k + 1.5)*tclk + 1.8e-6
  meas tran d_pos find v(d) at=$&t_pos
  meas tran d_neg find v(d) at=$&t_neg
  let wrong[k] = (d_pos lt half) + (d_neg gt half)
  let k = k + 1
end

* FIGURES
* right_above_mv is the smallest level from which every larger level decided right
let levels_mv = vector(8)
let levels_mv[0] = 100
let levels_mv[1] = 30
let levels_mv[2] = 10
let levels_mv[3] = 3
let levels_mv[4] = 1
let levels_mv[5] = 0.3
let levels_mv[6] = 0.1
let levels_mv[7] = 0.03
let right_above_mv = 1000
let k = 0
while k < 8
  if wrong[k] gt 0
    break
  end
  let right_above_mv = levels_mv[k]
  let k = k + 1
end
let wrong_100mv = wrong[0]
let wrong_30mv = wrong[1]
let wrong_10mv = wrong[2]
let wrong_3mv = wrong[3]
let wrong_1mv = wrong[4]
let wrong_300uv = wrong[5]
let wrong_100uv = wrong[6]
let wrong_30uv = wrong[7]
echo "wrong_100mv = $&wrong_100mv"
echo "wrong_30mv = $&wrong_30mv"
echo "wrong_10mv = $&wrong_10mv"
echo "wrong_3mv = $&wrong_3mv"
echo "wrong_1mv = $&wrong_1mv"
echo "wrong_300uv = $&wrong_300uv"
echo "wrong_100uv = $&wrong_100uv"
echo "wrong_30uv = $&wrong_30uv"
echo "right_above_mv = $&right_above_mv"
.endc
.end
