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

The error deck first computes the operating point and then runs 40 ns of
clocks at the mean light twice, with vin and the hold node held at the
operating point at t = 0. The first run gives the clocked mean of the
filter's bottom plate, and the second, with the control node 2 mV higher,
gives a secant step on the control voltage that stops vin from drifting.
The counted run starts from that state. The mean of vin then moves by
about 8 mV over the counted window at typ and 6 uA. The lasting fix is in
the circuit: switches whose charge cancels on the loop filter, so that the
clocked state equals the operating point.

4 Run
-----

`signoff sim signoff/rx.toml errors --corner typ --at iswing=6u --at
imean=80u`, before and after each change, and a 200 ns loop deck at 80 uA
with the nodes of the loop filter saved.
