* top, schematic
.subckt top in out ctl ref vss
xsw0 in n1 ctl vss sw
xsw1 in n1 ctl vss sw
xamp ref n1 out vss amp
xr n1 out vss sky130_fd_pr__res_high_po w=1 l=10
.ends top
