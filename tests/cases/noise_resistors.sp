VIN top 0 dc 1 ac 1
R1 top out 10k
XR2 out 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=10
XM1 out out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
C1 out 0 1p
.control
noise v(out) vin dec 10 1k 1G 1
setplot noise2
print all
.endc
.end
