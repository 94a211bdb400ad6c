* si_cell output impedance in the hold phase: the held output at two output voltages, the x-node voltages
* that the cell shows at -50 and +50 uA
* Periods 0-2 sample -50 uA and periods 3-5 +50 uA, with the output at the x-node voltage of the last sample
* phase; the x-node voltage of period 2 is kept as xa and that of period 5 as xb. Periods 6-11 sample 0 uA,
* with the output at xa in periods 6-8 and at xb in periods 9-11; the output source changes in sample
* phases, while the output switch is off.
xdut vdd vss clk ibias iin iout si_cell
vsupply vdd 0 {vdd}
vground vss 0 0
vclk clk 0 pulse(0 {vdd} 20n 0.2n 0.2n 99.8n 200n)
ibias vdd ibias 10u

vlevel level 0 pwl(0 -50 569n -50 570n 50 1169n 50 1170n 0)
bphi phi 0 v = v(xdut.phi1)
bin 0 iin i = v(level) * 1e-6 * min(max((v(phi) - 0.45 * {vdd}) / (0.1 * {vdd}), 0), 1)

* x-node voltage tracked while the input switch is on, and kept from periods 2 and 5
bx xcopy 0 v = v(xdut.xcore.x)
strack xcopy xheld phi 0 track
cheld xheld 0 1p
bka keepa 0 v = time > 410n && time < 530n ? v(phi) : 0
bkb keepb 0 v = time > 1010n && time < 1130n ? v(phi) : 0
ska xcopy xa keepa 0 track
cxa xa 0 1p
skb xcopy xb keepb 0 track
cxb xb 0 1p
.model track sw(vt={0.5 * vdd} vh=0 ron=100 roff=1e12)
bout ioutsrc 0 v = time < 1230n ? v(xheld) : (time < 1830n ? v(xa) : v(xb))
vout iout ioutsrc 0

* Gear integration, because the trapezoidal rule rings by about 2 uA from point to point in the
* current of the ideal output source.
.options method=gear
.tran 0.1n 2421n
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata zout.txt v(clk) i(vout) v(level) v(iout)
.endc
.end
