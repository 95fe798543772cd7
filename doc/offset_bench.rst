================================
Haadex sense-amplifier offset
================================

1 Bench
=======

The offset bench (``python3 -m haadex.offset``) runs one sense amplifier
with its SR latch on the corner's header and netlist, one sample a run.
The circuit is ``benches/offset.sp``: the tail bias comes from the
receiver's ``bias`` block at 10 uA, each input comes through 1 kohm and
40 fF like a hold node, and ``lat`` has 40 ps edges. ``haadex.offset``
writes the control section. Every trial starts from the operating point
with the amplifier in reset and reads which output fell 0.85 ns after
``lat`` rose.

At 1.2 V and 27 C the untrimmed offset is bisected at 0.85 V and the trim
shift is searched in seven trials. The supply and temperature then move to
the corner's, the shift is held, and the residue is bisected at 0.72, 0.85
and 0.98 V. The threshold 16 codes away from the held shift gives the LSB
at each level. The signed shift k sets node a to 32 - floor(k/2) and node
b to 32 + k - floor(k/2) (``haadex.trim``).

The figures printed by the bench are listed below.

=====================  ====  ==================================================
Figure                 Unit  Meaning
=====================  ====  ==================================================
``offset_mv``          mV    worst residue magnitude of the held shift, 3 levels
``untrimmed_mv``       mV    offset at mid-scale, 1.2 V, 27 C, 0.85 V
``code``                     held shift k
``lsb_mv``             mV    smallest LSB over the three levels
``lsb_072_mv`` etc.    mV    LSB at 0.72, 0.85 and 0.98 V
``residue_072_mv`` etc mV    signed residue at each level
=====================  ====  ==================================================

A bisection that ends on an edge of its window fails the run.

2 Functions for the error benches
=================================

The error and sensitivity benches call two functions on the netlist that
they simulate, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. The
netlist must hold ``sense_amp``, ``trim_bank``, ``sr_latch`` and ``bias``.

=======================================  ===========================================
Call                                     Result
=======================================  ===========================================
``balance_code(folder)``                 balance shift k of a nominal amplifier at
                                         1.2 V and 27 C at the header's process, run
                                         in ``folder/balance``, about 1 s
``lsb_mv(folder, shift=0)``              ``{0.72: mV, 0.85: mV, 0.98: mV}`` at the
                                         corner's ``SIGNOFF_VDD`` and
                                         ``SIGNOFF_TEMP``, about the given shift,
                                         run in ``folder/lsb``, about 5 s
=======================================  ===========================================

Both raise ``haadex.spice.SpiceError`` when a run fails.

3 Trial step
============

Each trial is a 1 ns transient whose step is limited to 20 ps. The first
cut limited it to 5 ps. Both were run on the same 30 samples at slow_cold,
where the decision is slowest, with ``signoff sim signoff/rx.toml offset
--corner slow_cold -j 3`` on commit 9808284 (the 5 ps run with only that
constant changed). The solver tolerance stayed at reltol=1e-4. The results
are compared below.

===================================  ========  ========
Figure                               5 ps      20 ps
===================================  ========  ========
offset_mv, worst of 30               2.93      3.01
untrimmed_mv, sigma of 30            4.88      4.89
code, range                          -21..11   -21..11
largest change of a sample's figure            0.078 mV
largest change of a sample's LSB               0.006 mV
CPU seconds, 30 samples              486       252
===================================  ========  ========

Every sample kept its code, and every residue moved by at most one
bisection step (0.078 mV).

4 Cost
======

The four corners of 30 samples took 205, 243, 279 and 282 CPU seconds
(typ, slow, slow_cold, fast), 1009 s in all, in
`signoff sim signoff/rx.toml offset --corner CORNER -j 3` on commit
79632ba, with one kick run beside them. The plan's budget is 1100 s.
