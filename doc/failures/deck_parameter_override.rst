Deck defaults override the run's operating point
================================================

1 Failure
---------

The first cut's error bench printed figures for means of 10 and 150 uA,
but every record was taken at 80 uA. The run deck of
`signoff sim signoff/rx.toml errors --corner typ --at imean=150u --at
iswing=8u` held the sink gate at the 80 uA level, and its .param lines
showed why.

2 Cause
-------

signoff writes the run's parameters (`.param imean=150u`) in the header,
ahead of the deck. The deck then set its own default with
`.param imean=80u iswing=8u`, and ngspice keeps the last definition of a
parameter, so the deck's default silently replaced the run's value. A
two-line deck (`.param a=1` then `.param a=2`) gives 2. The loop decks
that take `imean` from the run (the stability deck) carried the same kind
of default line.

3 Fix
-----

Benches no longer define a default for a parameter that the run sets. The
receiver's bench part (`benches/parts/receiver.sp`) says so beside its
parameters, and the command benches pass `imean` and `iswing` explicitly
after the deck. Every figure of the first cut at 10 and 150 uA (errors_8u,
node_mean, last_step, loop_overshoot at 150 uA) is therefore replaced by the
runs of this revision.

4 Later runs
------------

In run.sp of ``signoff sim signoff/rx.toml powerup --corner slow`` on the
tree that merges the loop decks' revision 603b7a4, signoff writes the
corner's parameters (``vdd``, ``vpd``) both before and after the deck's own
lines, so a value that signoff sets now wins over a default in a deck. The rule of
section 3 stays, because a command bench writes its own decks and passes
its parameters after them.
