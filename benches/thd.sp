* si_cell harmonic distortion: a 50 uA-peak sine, 3 periods in 64 samples, after two periods at zero
* Input and output as in the error bench: a gated input source, and an output source at the x-node voltage
* of the last sample phase. Clock period k (from 0) samples 50 sin(2 pi 3 (k - 2) / 64) uA; the level
* changes in the middle of each hold phase, while the input source is off.
xdut vdd vss clk ibias iin iout si_cell
vsupply vdd 0 {vdd}
vground vss 0 0
vclk clk 0 pulse(0 {vdd} 20n 0.2n 0.2n 99.8n 200n)
ibias vdd ibias 10u

blevel level 0 v = time < 370n ? 0 : 50 * sin(2 * 3.141592653589793 * 3 / 64 * (floor((time + 30n) / 200n) - 2))
bphi phi 0 v = v(xdut.phi1)
bin 0 iin i = v(level) * 1e-6 * min(max((v(phi) - 0.45 * {vdd}) / (0.1 * {vdd}), 0), 1)

* x-node voltage tracked while the input switch is on and held while it is off
bx xcopy 0 v = v(xdut.xcore.x)
strack xcopy xheld phi 0 track
cheld xheld 0 1p
.model track sw(vt={0.5 * vdd} vh=0 ron=100 roff=1e12)
bout ioutsrc 0 v = v(xheld)
vout iout ioutsrc 0

* Gear integration, because the trapezoidal rule rings by about 2 uA from point to point in the
* current of the ideal output source.
.options method=gear
.tran 0.1n 13221n
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata thd.txt v(clk) i(vout) v(level)
.endc
.end
