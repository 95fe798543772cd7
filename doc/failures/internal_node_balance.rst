Unequal wiring on the sense amplifier's internal nodes
======================================================

1 Failure
---------

With ABBA rows and one Metal2 track for each net across the whole row, xp
carried 5.73 fF of wiring and xn 5.31 fF, 7.7 % apart against the 2 %
allowed.

2 Cause
-------

The outer fingers of each row belong to one net and the inner fingers to
the other, so one net's track ran next to the devices and the other's
further out, and the crossing at the axis put one net on Metal3 over a
longer path.

3 Fix
-----

Each net takes the near track on one side of the axis and the far track on
the other, both sides of a track reach equally far out, and the crossing
gives both nets mirror-image paths. With the trim banks drawn, xp and xn
carry 12.54 and 12.33 fF (1.7 %), and outp and outn 5.60 and 5.70 fF
(1.6 %). Moving the two tracks of each pair from 0.6 to 1.0 um apart cut
the coupling between xp and xn from 1.58 to 0.89 fF.

4 Run
-----

``signoff extract signoff/sense_amp.toml sense_amp``, coupling capacitors
summed per net.
