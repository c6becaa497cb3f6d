.subckt ota1 vdd vss vbp inp inn out ch chb

* TAIL
* four bias units for 2 uA with no cascode, so it keeps 0.19 V as a follower at
* 0.7 V at ss_cold
xtail0 cs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail1 cs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 cs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3 cs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* dummies at the ends of the bias unit row, off with every terminal at vdd
xdu0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdu1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INPUT CHOPPER
* State 0 (ch low) puts inn on the gates of half a and inp on those of half b, state 1 swaps them.
* The gates sit at VREFN in conversion and follow vin up to 0.7 V in test mode, where nothing
* chops, so NMOS switches serve. 1/0.15 is about 1.1 kOhm at 0.2 V and 6.7 kOhm at 0.7 V at
* ss_cold, which puts the pole with the 1.1 pF of a pair half above 20 MHz.
xcin_a inn gate_a chb vss nswitch
xcin_b inn gate_b ch vss nswitch
xcip_b inp gate_b chb vss nswitch
xcip_a inp gate_a ch vss nswitch

* INPUT PAIR
* 400/0.5 a side in ten fingers, short for a low Vsg, wide for flicker noise,
* n-well at the common source
xpn0 drain_a gate_a cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpp0 drain_b gate_b cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpn1 drain_a gate_a cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpp1 drain_b gate_b cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpn2 drain_a gate_a cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpp2 drain_b gate_b cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpn3 drain_a gate_a cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpp3 drain_b gate_b cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpn4 drain_a gate_a cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpp4 drain_b gate_b cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpn5 drain_a gate_a cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpp5 drain_b gate_b cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpn6 drain_a gate_a cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpp6 drain_b gate_b cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpn7 drain_a gate_a cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpp7 drain_b gate_b cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpn8 drain_a gate_a cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpp8 drain_b gate_b cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpn9 drain_a gate_a cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpp9 drain_b gate_b cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* dummies at the ends of the pair row, off with every terminal at cs
xdp0 cs cs cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdp1 cs cs cs cs sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* MIRROR LOAD
* Long channels in strong inversion, because the NMOS flicker noise of a short
* mirror is five times that of the pair. Their pole near 1.4 MHz is the price.
xld0 drain_a d1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xld1 drain_a d1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlo0 drain_b d1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlo1 drain_b d1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
* dummies at the ends of the mirror row, off with every terminal at vss
xdl0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdl1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58

* OUTPUT CHOPPER
* The drain of each pair half stays with its own mirror device (a with xld, b with xlo). State 0
* takes branch a to the mirror's gates (d1) and branch b to the first-stage output (d2), state 1
* the other way round, so the half whose gate sees inn always drives d1. Both nodes sit near
* 0.7 V, where a 1/0.15 NMOS reaches 12 kOhm at ss_cold. Two in parallel keep the pole with the
* 1.4 pF of the mirror's gates above 15 MHz.
xcoa_d1_0 drain_a d1 chb vss nswitch
xcoa_d1_1 drain_a d1 chb vss nswitch
xcob_d2_0 drain_b d2 chb vss nswitch
xcob_d2_1 drain_b d2 chb vss nswitch
xcob_d1_0 drain_b d1 ch vss nswitch
xcob_d1_1 drain_b d1 ch vss nswitch
xcoa_d2_0 drain_a d2 ch vss nswitch
xcoa_d2_1 drain_a d2 ch vss nswitch

* OUTPUT STAGE
* W/L 2.0, near 6.5 times the load for 6.5 times its current, at a short length
* to keep the gate capacitance on d2 small
xon0 out d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon1 out d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon2 out d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon3 out d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon4 out d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon5 out d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon6 out d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon7 out d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 13 bias units for 6.5 uA
xop0 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xop1 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xop2 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xop3 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xop4 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xop5 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xop6 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xop7 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xop8 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xop9 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xop10 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xop11 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xop12 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MILLER NETWORK
* Sized on the extracted layout, whose d1, d2 and out carry more than the first
* estimate and lower the second pole. Cc 1.70 pF keeps 7 degrees of phase margin
* at ff_cold. Rz 47 kOhm puts the zero 1.5 to 2.4 times above the highest loop
* crossover over the corners.
xrz d2 mz vss sky130_fd_pr__res_high_po w=1 l=144
xcc mz out sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends ota1
