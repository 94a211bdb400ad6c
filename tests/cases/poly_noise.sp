IIN 0 n dc 1u ac 1
XR n 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=10
.control
op
let rx = v(n) / 1u
print rx
noise v(n) iin lin 3 10k 20k 1
setplot noise2
print onoise_total
.endc
.end
