* si_cell transmission error: five DC input levels, each after a run at the opposite level
* The input source drives iin only while the input switch is on and floats otherwise, as the output of a
* previous cell would. The output flows into a source at the x-node voltage that the cell shows in its
* sample phase at the opposite level: a following cell of the same type (Fig. 2.3 of the Dynamic Current
* Mirror Library) samples the inverted current, so this is the drain swing between the phases of a chain.
* Runs of three clock periods: 0, 0, +50, -50, +50, -25, +25, -25 uA. A run is measured when the run before
* it was at the opposite level, so the first 0 and +50 uA runs only set the state. The x-node voltage of the
* last sample phase of a run is copied in the hold phase of its last period, and the output holds it through
* the next run; the post script therefore reads the second-last period of each run.
xdut vdd vss clk ibias iin iout si_cell
vsupply vdd 0 {vdd}
vground vss 0 0
vclk clk 0 pulse(0 {vdd} 20n 0.2n 0.2n 99.8n 200n)
ibias vdd ibias 10u

* input level in uA, changed in the middle of a hold phase
vlevel level 0 pwl(0 0 1169n 0 1170n 50 1769n 50 1770n -50 2369n -50 2370n 50 2969n 50 2970n -25
+ 3569n -25 3570n 25 4169n 25 4170n -25)
bphi phi 0 v = v(xdut.phi1)
bin 0 iin i = v(level) * 1e-6 * min(max((v(phi) - 0.45 * {vdd}) / (0.1 * {vdd}), 0), 1)

* x-node voltage tracked while the input switch is on and held while it is off, then copied 20 ns before
* each change of level, so that the copy holds the last sample of the run before
bx xcopy 0 v = v(xdut.xcore.x)
strack xcopy xheld phi 0 track
cheld xheld 0 1p
vcopy copy 0 pwl(0 0 550n 0 551n 1 559n 1 560n 0 1150n 0 1151n 1 1159n 1 1160n 0 1750n 0 1751n 1 1759n 1
+ 1760n 0 2350n 0 2351n 1 2359n 1 2360n 0 2950n 0 2951n 1 2959n 1 2960n 0 3550n 0 3551n 1 3559n 1 3560n 0
+ 4150n 0 4151n 1 4159n 1 4160n 0)
bheld xbuffer 0 v = v(xheld)
scopy xbuffer xprevious copy 0 copier
cprevious xprevious 0 1p
.model track sw(vt={0.5 * vdd} vh=0 ron=100 roff=1e12)
.model copier sw(vt=0.5 vh=0 ron=100 roff=1e12)
bout ioutsrc 0 v = v(xprevious)
vout iout ioutsrc 0

* Gear integration, because the trapezoidal rule rings by about 2 uA from point to point in the
* current of the ideal output source.
.options method=gear
.tran 0.1n 4821n
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata error.txt v(clk) i(vout) v(level) v(copy) v(iout) v(xprevious)
.endc
.end
