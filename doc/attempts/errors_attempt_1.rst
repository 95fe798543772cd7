Errors attempt 1: error runs from a held lead with a servo on Cz
================================================================

1 Change
--------

The error runs of the revised loop were refused at every corner (vin's
period means spanned 14.5 to 36.2 mV) or stopped in a transient operating
point (slow_cold). The separate start probe and its closed-loop checks were
replaced by a 160 ns lead in the error deck itself: vin is held at vset
through a bench switch while a bench servo charges Cz with the held current,
and the pattern starts at release without a second operating point
(doc/failures/error_start_new_loop.rst). The hold-node steps are read where
the comparator clock starts to rise (doc/failures/step_sample_point.rst).

2 Reason
--------

A record that is refused gives no error count. The rows need accepted
records at every corner before any design change can be judged.

3 Runs
------

`signoff sim signoff/rx.toml errors --corner C --at imean=M --at
iswing=8u` and `signoff sim signoff/rx.toml sens --corner typ` on commit
86cac75, drawn and extracted core, trim codes 40 LSB (16.2 mV) off balance
at typ and 44 LSB (15.3 mV) at slow_cold.

=====================  ======  ===========  =========  =========  ===========
Run                    Errors  First half   Second     node_mean  last_step
=====================  ======  ===========  =========  =========  ===========
typ, 10 uA, 8 uA       13      7            6          6.9 mV     1.00
typ, 150 uA, 8 uA      6       0            6          8.0 mV     0.95
slow_cold, 10 uA, 8 uA 13      7            6          5.3 mV     1.02
typ, 80 uA, 6 uA       94      50           44
=====================  ======  ===========  =========  =========  ===========

Every record was accepted, with 0.02 to 0.03 uA of held current left at
release. node_mean and last_step are met in these runs. The errors fall on
sense amplifier 1 at the second or third bit of falling runs (10 uA), where
the held difference at the comparator clock is -22.5 to -24.5 mV against a
shift of 16.2 mV, so about 6 mV of the amplifier's threshold in the
receiver is not in the balance code of the amplifier alone.
