Error runs start far from the clocked loop state
================================================

1 Failure
---------

From a plain operating point the mean of vin rose by about 100 mV within
150 ns of the first clock edge and was still 37 mV high at the end of the
0.5 us error run, so the common-level meter refused every record (first and
last period means 25 to 50 mV apart, against 10 mV).

2 Cause
-------

The operating point sees neither the idle hold node nor the clocked
circuits. Hold node v1 is isolated at t = 0 and shares its charge with vin
at its first track phase (a 33 mV dip). The charge injection of the SC
resistor's switches pumps about 35 nA into the loop filter's bottom plate,
which moves the control node by about 2 mV and the sink current by about
1 uA once the clock runs. With a 2 MHz crossover the loop needs over a
microsecond to take this out.

3 Fix
-----

The error deck first computes the operating point, then runs 48 ns of
clocks at the mean light, and starts the counted run with an initial
condition on the hold node (vin's operating point), the control node (its
operating point) and the filter's bottom plate (its mean over the last
16 ns of the clocked run). The mean of vin then moves by 6.5 to 10.3 mV
over the counted window at typ. The lasting fix is in the circuit: switches
whose charge cancels on the loop filter, so the clocked state equals the
operating point.

4 Run
-----

`signoff sim signoff/rx.toml errors --corner typ`, before and after the
change, and a 200 ns loop deck at 80 uA with the nodes of the loop filter
saved.
