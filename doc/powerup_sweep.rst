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

__RESULTS__
