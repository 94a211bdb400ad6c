* MIM capacitance at 1 MHz
xdut top 0 mim_cell
vc top 0 dc 0 ac 1
vdummy spare 0 {vdd}
.control
ac lin 1 1e6 1e6
let cmim = abs(imag(i(vc))) / (2 * pi * 1e6) * 1e12
print cmim
.endc
.end
