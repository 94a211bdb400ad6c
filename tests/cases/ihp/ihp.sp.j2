.subckt ihpcell vdd out
xm1 out out vss vss sg13_lv_nmos w={{ w }}u l=0.13u
r1 vdd out {{ r }}
vground vss 0 0
.ends ihpcell
