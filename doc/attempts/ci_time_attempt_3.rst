CI time attempt 3: loop decks on the drawn core
===============================================

1 Change
--------

The power-up and step decks run at trtol=20 with a 1 ns ceiling on the
time step, and the stability deck keeps the first cut's settings. The
screening, the whole-record comparisons and the reasons are in
doc/loop_time.rst.

2 Reason
--------

On the drawn core the loop decks took 722 to 1073 CPU s a run (revision
234d7a3), and the whole CI run of revision 74e0078 stopped them at their
12-minute time-outs.

3 Runs
------

``/usr/bin/time -v signoff sim signoff/rx.toml BENCH --corner C`` on
revisions 234d7a3, 42afc28, a432ae3 and 84713e6 (doc/loop_time.rst). The
kept settings took 352 to 488 s for a power-up run and 449 to 642 s for a
step run, within 0.04 % points of overshoot and 0.10 mV of settle of the
first cut, and the stability runs stay at about 400 s. The 16 loop runs
come to about 7,200 s against about 10,000 s before, and the longest run
(step at slow_cold, 642 s) is over the 6 minutes that the loop decks were
given within the 12,000 s budget.

4 Where the time goes
---------------------

Device evaluation takes 93 % of a loop run, and 208 of the 371 MOS
instances are the two sense amplifiers, whose drawn tail bias is 64
separate fingers that the extraction lists one by one, where the schematic
had one instance with m=64. Drawing that device with fewer, wider PCell
instances is the next lever, for every receiver bench and not only the
loop decks. It was not tried.
