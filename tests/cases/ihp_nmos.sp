VD drain 0 {vdd}
XM drain drain 0 0 sg13_lv_nmos w=1u l=0.13u
.control
op
let idrain = -i(vd)
print idrain
.endc
.end
