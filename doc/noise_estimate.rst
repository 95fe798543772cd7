=======================
Receiver noise estimate
=======================

1 Method
========

ngspice's devices are silent in a transient and it has no periodic noise
analysis, so the noise of the clocked receiver is an estimate from .noise
runs at frozen operating points. The `noise` bench (benches/noise.sp and
`python3 -m haadex.noise`) runs at every corner and prints each term below
as an rms voltage on the held difference, and seven times their root sum of
squares as `shift_mv`. Seven sigma corresponds to a bit-error rate of about
1e-12. Every error and sensitivity run moves the two sense amplifiers' trim
codes apart by the specification's 4 mV of trimmed offset plus that shift.

The terms are the following.

.. list-table::
   :header-rows: 1

   * - Term
     - Operating point
     - Reduction
   * - Hold node, kT/C
     - transmission gate tracking an ideal 0.85 V source, both
       sense-amplifier gates on the node
     - total output noise of v1 from 1 MHz to 1 THz, counted for both
       hold nodes
   * - Sense amplifier
     - outputs held at vdd and lat high, so the latch devices act as
       cascodes on the input pair's noise current
     - input-referred density averaged over the integration window, from
       lat's mid-swing until an inner node has fallen by 0.4 V in a free
       copy with balanced inputs
   * - Sink current
     - the loop's own operating point at 150 uA, with the control node and
       vin then held
     - current density weighted by a 2 ns integration on 600 fF
   * - Photocurrent shot noise
     - 150 uA
     - sqrt(q I T) / C over one 2 ns bit on 600 fF

The 600 fF on vin is the photodiode's 420 fF and the receiver's own, which
was 191 fF in the model's core bench and 192 to 214 fF in the 8 uA error
records of the CI run of commit f30ed96. The smallest of them is taken, so
the sink and shot terms read high rather than low. The first cut's 540 fF
read them about 12 % high on the drawn core.

Noise below 1 MHz is left out, because the DC loop and the held trim code
follow it. The bench also drives a 10 kohm rsil resistor into 1 pF and
prints the ratio of its total noise to kT/C (`rsil_ratio`), which shows that
the poly resistors make thermal noise in these runs (the solver options
have no KLU).

2 Figures
=========

At typ, `signoff sim signoff/rx.toml noise --corner typ` on revision
42fb8ac printed the figures below.

.. list-table::
   :header-rows: 1

   * - hold_mv
     - sense_mv
     - sink_mv
     - shot_mv
     - sigma_mv
     - shift_mv
     - rsil_ratio
   * - 0.517
     - 0.545
     - 0.878
     - 0.406
     - 1.33
     - 9.30
     - 0.957

On the revised loop and the drawn core, `signoff sim signoff/rx.toml noise
--corner typ` on commit 86cac75 printed the figures below. The sink's term
grew with the revised loop's V-to-I stage. Its gain from ctrl to the sink
is about 1.1 mA/V, and the noise of its input device and resistor passes
through the 1:3 mirror.

.. list-table::
   :header-rows: 1

   * - hold_mv
     - sense_mv
     - sink_mv
     - shot_mv
     - sigma_mv
     - shift_mv
     - rsil_ratio
   * - 0.446
     - 0.555
     - 1.442
     - 0.406
     - 1.72
     - 12.02
     - 0.957
