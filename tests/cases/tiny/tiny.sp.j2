.subckt tiny vdd out
xm1 out out vss vss sky130_fd_pr__nfet_01v8 w={{ w }} l={{ l }}
r1 vdd out {{ r }}
vground vss 0 0
.ends tiny
