RC probe for the waveform reader
* ----------------------------------------------------------------------------
* probe.sp: RC stage that shows how wrdata names vectors
* ----------------------------------------------------------------------------
* A 10k, 101f stage behind a step, with a 0 V ammeter into a 1 Meg load.
* ngspice -b probe.sp, run in this folder, remakes probe.txt and probe_branch.txt.
.subckt stage a x
r1 a n 10k
c0 n 0 1f
r3 n x 1
c1 x 0 100f
.ends

vsrc a 0 pwl(0 0 1n 0 1.01n 1)
x1   a x stage
vsnk x y 0
r2   y 0 1meg

.control
set wr_vecnames
set wr_singlescale
tran 50p 6n
wrdata probe.txt v(a) v(x1.n) v(x) i(vsnk)
wrdata probe_branch.txt v(x) vsnk#branch
.endc
.end
