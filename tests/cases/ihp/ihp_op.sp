* ihp cell operating point and run environment
xdut vdd out ihpcell
vsupply vdd 0 {vdd}
.control
op
let vout = v(out)
print vout
let idd = -i(vsupply) * 1e6
print idd
shell printenv PDK | tee pdk.txt
.endc
.end
