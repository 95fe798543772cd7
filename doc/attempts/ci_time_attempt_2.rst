CI time attempt 2: error runs without the start probe
=====================================================

1 Change
--------

Every error, sensitivity and latency run used to start with a probe deck
(an operating point, 128 ns of clocks with vin held and two 64 ns probes
of the held current) and two closed-loop checks of 81 ns each, about
420 ns of whole-receiver simulation before its 515 ns record. The probe and
the checks are replaced by a 160 ns lead inside the record
(doc/failures/error_start_new_loop.rst), so a run simulates 675 ns.

2 Reason
--------

In the CI run of revision 74e0078 the start took 236 s and the checks
140 s of the 820 s of one error run at typ, and the error benches alone
took about 8,500 of the 12,000 CPU seconds of the whole budget.

3 Runs
------

`signoff sim signoff/rx.toml errors --corner typ --at imean=10u --at
iswing=8u` on commit 86cac75, with seven to nine other ngspice runs on the
8 cores, took 594 s by its run folders (`python3 -m haadex.cputime`): the
record 535 s, the noise deck 40 s, the LSB runs 17 s and the balance
code 2 s. The same run of revision 74e0078 in its CI run took 820 s. The
sensitivity bisection gains less, because its trials used to share one
start and now each carries its own lead.

With 12 error runs, a sensitivity bench of about seven runs and two latency
runs, the error benches still need about 11,000 CPU seconds on this
machine, so `ci_time` stays unmet. What remains is the record itself
(0.8 CPU s a simulated ns on the drawn core with the machine loaded), and
the solver tolerance that would halve it moved the held steps by 1.4 mV
(benches/errors.sp), which the error rows cannot spare.
