=====================
Power-up sweep
=====================

1 Design
========

The ``powerup`` deck takes the light (``imean``, default 80u) and the
supply ramp (``tramp``, default 10n) as parameters. The supply, vpd, the
bias current and the clock amplitude ramp together from zero over
``tramp``, and the light is on from the start. signoff writes the run's
parameters ahead of the deck and again after it, so a value given with
``--at`` wins over the deck's default. The sweep checks this on every run:
``light_ua`` is read from the photodiode model's current in the record and
``ramp_ns`` from v(vdd), not from the parameters.

``make powerup-sweep`` runs the bench ``powerup_sweep`` of
``runs/outside_ci.toml`` (the same deck, with ``haadex.post
powerup_sweep``) once for each light and ramp, one run at a time, at the
corners in ``SWEEP_CORNERS`` (typ unless given), and writes its output to
``build/runs/powerup_sweep.txt``. Besides the power-up rows' figures it
prints ``reach_ns``, the time from the start of the ramp at which the
sink's mean over a clock period first reaches 90 % of the light.

2 Results
=========

The sweep ran once at typ on revision 84713e6 (drawn core, loop decks at
trtol=20 with a 1 ns ceiling), as the two halves

    make -o build powerup-sweep SWEEP_RAMPS=10n
    make -o build powerup-sweep SWEEP_RAMPS=1u

side by side, after `make layout`. slow_cold was not run. Every run read
back the light and the ramp it was given, so the run's parameters reached
the deck. The results are listed below, with each run's seconds from
``python3 -m haadex.cputime`` on its folder.

.. list-table::
   :header-rows: 1

   * - Ramp
     - Light
     - reach_ns
     - Overshoot
     - Settle
     - vin_over_vdd_mv
     - Seconds
   * - 10 ns
     - 10 uA
     - 397.7
     - 7.74 %
     - 0.301 mV
     - -10.7
     - 535
   * - 10 ns
     - 80 uA
     - 264.3
     - 0.74 %
     - 0.304 mV
     - 66.9
     - 471
   * - 10 ns
     - 150 uA
     - 265.7
     - 0.36 %
     - 0.279 mV
     - 97.9
     - 436
   * - 1 us
     - 10 uA
     - 828.4
     - 8.97 %
     - 0.356 mV
     - -71.1
     - 430
   * - 1 us
     - 80 uA
     - 802.1
     - 1.24 %
     - 0.423 mV
     - -82.0
     - 371
   * - 1 us
     - 150 uA
     - 844.7
     - 0.33 %
     - 0.346 mV
     - -62.9
     - 442

No run failed. With the 10 ns ramp the sink reaches 90 % of the light
at 264 to 266 ns at 80 and 150 uA, and the 10 uA start is slower, with 7.7 % of overshoot, because the slew boost
does little at that light. With the 1 us ramp reach_ns is 802 to 845 ns at
every light, before the supply has finished its ramp, so there the supply
and not the loop sets the start. Every run meets the power-up rows (25 % of overshoot, 10 mV of
settle) and keeps vin below vdd + 0.3 V.
