VC top 0 dc 0 ac 1
XC top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
VR head 0 dc 1
XR head 0 0 sky130_fd_pr__res_high_po w=0.35 l=10
.control
op
let rbody = 1/abs(i(vr))
print rbody
ac lin 1 1e6 1e6
let cmim = abs(imag(i(vc)))/(2*pi*1e6)
print cmim
.endc
.end
