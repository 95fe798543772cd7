Haadex offset: one sense amplifier with its SR latch, trim search and held-code residue
* ------------------------------------------------------------------
* offset.sp: sense-amplifier offset and trim circuit
* ------------------------------------------------------------------
* haadex.offset appends the control section, which starts at 1.2 V and
* 27 C and moves the supply, inputs and trim pins with alter. Every trial
* starts from the operating point with the amplifier in reset.

.param vsup=1.2

* supply, comparator clock with 40 ps edges
vdd vdd 0 {vsup}
vl  l0 0 pulse(0 {vsup} 0.1n 40p 40p 0.96n 2n)
rl  l0 lat 100

* tail bias from the receiver's bias block
ib    vdd ibias 10u
xbias ibias bias nbias vdd 0 bias

* inputs through the impedance of a hold node
vp  p0 0 0.85
vn  n0 0 0.85
rp  p0 inp 1k
rn  n0 inn 1k
cp  inp 0 40f
cn  inn 0 40f

* trim pins, mid-scale
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
va4 a4 0 0
va5 a5 0 {vsup}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 {vsup}

xsa inp inn lat bias a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 outp outn vdd 0 sense_amp
xsr outp outn d db vdd 0 sr_latch
.ic v(d)=0 v(db)={vsup}

.end
