* si_cell switching phases, driver outputs over four clock periods
xdut vdd vss clk ibias iin iout si_cell
vsupply vdd 0 {vdd}
vground vss 0 0
vclk clk 0 pulse(0 {vdd} 20n 0.2n 0.2n 99.8n 200n)
ibias vdd ibias 10u
iin 0 iin 0
rin iin vmid 1meg
vmid vmid 0 0.5
vout iout 0 0.6
.tran 0.01n 820n
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata phases.txt v(clk) v(xdut.phi1) v(xdut.phi1_b) v(xdut.phi1_gate) v(xdut.phi1_dummy) v(xdut.phi2) v(xdut.phi2_b)
.endc
.end
