* sw, extracted by Magic
.subckt sw a b en vss
X0 b en a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 a b 1e-15
Cw1 a vss 2e-15
Cw2 en vss 0.5f
.ends sw
* amp, extracted by Magic
.subckt amp inp inn out vss
X0 mid inn vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 inn mid 3e-15
Cw1 mid out 4e-15
Cw2 inp untied_substrate 6e-15
.ends amp
* top, extracted by Magic
.subckt top in out ctl ref vss
X0 n1 ctl in vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 n1 ctl in vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 xamp_mid n1 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 n1 out vss sky130_fd_pr__res_high_po w=1 l=10
Cw0 in n1 2.5e-15
Cw1 in vss 4e-15
Cw2 ctl vss 1e-15
Cw3 n1 xamp_mid 3.2e-15
Cw4 xamp_mid out 3.9e-15
Cw5 n1 vss 7e-15
Cw6 out vss 1e-15
Cw7 ref vss 6e-15
Cw8 ctl
+ n1 0.3e-15
Cw9 ref ref 1e-15
.ends top
