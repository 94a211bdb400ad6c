* si_cell average supply current over ten clock periods, bias reference included
xdut vdd vss clk ibias iin iout si_cell
vsupply vdd 0 {vdd}
vground vss 0 0
vclk clk 0 pulse(0 {vdd} 20n 0.2n 0.2n 99.8n 200n)
ibias vdd ibias 10u
* full-scale input out of the pin in every sample phase, the largest current in M1
iin iin 0 pulse(0 50u 20n 0.2n 0.2n 99.8n 200n)
rin iin vmid 1meg
vmid vmid 0 0.5
vout iout 0 0.6
.tran 0.1n 2.04u
.control
run
meas tran supply_avg avg i(vsupply) from=40n to=2.04u
let idd_ua = -supply_avg * 1e6
print idd_ua
.endc
.end
