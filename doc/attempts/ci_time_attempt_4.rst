CI time attempt 4: the sense amplifier's tail in fewer fingers
==============================================================

1 Change
--------

The sense amplifier's bias device was drawn as four rows of 16 fingers of
2 um (64 devices in the extracted netlist) and is now one row of 12 fingers
of 8 um (commit a095880). Each extracted amplifier has 52 MOS devices
rather than 104, and the receiver 292 rather than 396. The 8 um finger
carries more current a micron than the 2 um reference in the bias block, so
12 fingers give 600 to 660 uA over the corners where 64 gave 570 to
640 uA.

2 Reason
--------

Device evaluation took 93 % of a loop run, and the extraction lists every
drawn finger as a device of its own (ci_time_attempt_3.rst).

3 Runs
------

A 200 ns stretch of the error deck at typ, run with ``ngspice -b`` on
the netlists of one CI run and one copy with the 64 bias fingers replaced by
16 of 8 um, took 154.7 and 113.4 CPU s side by side. ``signoff sim signoff/rx.toml
errors --corner typ --at imean=10u --at iswing=8u`` on commit a095880 took
316 s of run time with four to six other runs on the machine.

The whole CI run of commit 48a7f12 (``.ci/run`` in a clean clone with an
empty HOME, 8 cores) took 17,385 s of user and 120 s of system CPU time
(17,505 s) and 2423 s of wall time, against 25,016 s and 3711 s for commit
3981e29. Its longest run was 447 s (errors at fast), under the 12 minutes
of a single run. The whole run still takes about 1.5 times the budget of
12,000 s.

=========  =====  ==========  ===========
Bench      Runs   Seconds     Longest run
=========  =====  ==========  ===========
errors     48     4611        447
sens       10     2714        444
stability  8      2229        292
step       4      1694        433
powerup    4      1637        415
latency    8      1595        241
offset     120    1576        17
kick       3      1083        364
model      7      406         148
leak       4      399         104
scres      4      367         104
noise      4      110         28
sink_ac    4      38          11
all        228    18458
=========  =====  ==========  ===========

The seconds are run times from the run folders (``python3 -m
haadex.cputime``) with eight runs side by side. The same looser solver
settings as the loop decks' (``trtol=20``) on the 300 ns error stretch saved
30 % but moved the held difference v1 - v2 at the decisions by up to
1.17 mV (0.75 mV at ``trtol=14``), against the 0.33 mV that the error
deck's time-step ceiling was allowed, so they were not used.
