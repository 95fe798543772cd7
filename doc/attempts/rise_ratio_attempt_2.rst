Rise ratio attempt 2: V-to-I resistor in rppd at the typical 2.3 kohm
=====================================================================

1 Change
--------

The V-to-I resistor ``xrvi`` went from rsil (w=0.5u l=170u) to rppd
w=4u l=35.3u. Both are 2.31 kohm at typ, so the typical gain and the
sink's current noise stay as they were, and only the spread over the
corners changes. Nothing else changed.

2 Reason
--------

The loop gain and the two resistors' spreads are those of attempt 1. At
the typical value rppd reads 2305, 2584, 2511 and 2058 ohm at typ, slow,
slow_cold and fast (DC operating point of the resistor alone, plain
ngspice with each corner's libraries), 1.26 times in all against rsil's
2.18. The sink transconductance at 10 uA from the ``sink_ac`` deck (plain
ngspice with each corner's header) then became 1.070, 0.881, 0.904 and
1.280 mS, against 1.070, 0.682, 1.075 and 1.639 mS with rsil. Its pole at
10 uA fell from 55.4 to 49.9 MHz at slow (row ``sink_pole``, at least 40),
and the sink's noise at typ and 80 uA was unchanged within 0.1 % at
100 kHz and 100 MHz.

3 Runs
------

The screen ran on commit f30ed96 with the change of section 1 in the
worktree, and slow_cold ran on the same netlist (its device line was
committed as 3af8205 while the run was going, with a different comment
only):

- `signoff sim signoff/rx.toml stability --corner slow --at imean=10u -j 1 --out build/signoff/b_rise_slow`
- `signoff sim signoff/rx.toml stability --corner fast --at imean=150u -j 1 --out build/signoff/b_rise_fast`
- `signoff sim signoff/rx.toml stability --corner slow_cold -j 2 --out build/signoff/b_stab_slow_cold`

The figures are listed below against the whole CI run of commit 3981e29.

.. list-table::
   :header-rows: 1

   * - Run
     - rsil (CI run)
     - rppd, 2.3 kohm
   * - slow, 10 uA
     - 310.7 ns, 2.967 %
     - 192.4 ns, 5.612 %
   * - fast, 150 uA
     - 73.52 ns, 7.950 %
     - 89.06 ns, 5.908 %
   * - slow_cold, 150 uA
     - 154.3 ns, 2.833 %
     - 180.2 ns, 1.947 %
   * - slow_cold, 10 uA
     - 163.8 ns, 23.56 %
     - refused: the sink's period means span 25.71 nA over the last 25
       periods (limit 20.38 nA)

4 Result
--------

Not kept. The two extremes gave 192.4 over 89.06 ns (2.16), but the
slow_cold step at 10 uA did not settle within its 1.1 us record. Its vin
rose to 180 mV above vset at 432 ns, between the OTA's linear range and
the cold clamp's threshold, so only the OTA's saturated output charged
Cz. The sink rose at 1.7 uA/us from 300 to 600 ns, which is G times
12 nA over Cz, and with G 16 % lower it overran the light: the sink's period
means peaked 30.9 % of the step above the light at 668 ns and were still
falling at the end. The slew-limited 10 uA step at slow_cold therefore
needs at least its rsil gain, which the value of attempt 1 keeps
(note: Small step at slow_cold limited by the OTA's output).
