* tiny cell operating point
xdut vdd out tiny
vsupply vdd 0 {vdd}
.control
op
let vout = v(out) + 0.1
print vout
let idd = -i(vsupply) * 1e6
print idd
.endc
.end
