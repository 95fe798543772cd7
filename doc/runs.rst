=====================
Runs outside CI
=====================

1 Design
========

Some runs are too long for CI or sit at corners that CI does not sign off.
They are make targets that run `signoff sim` on `runs/outside_ci.toml`,
which holds the four signed-off corners and the crossings of the
specification's ranges, and each writes its output under build/runs. Every
run is recorded below with its command, the revision it ran on and its
result, failures too. Rows in that configuration are printed and gate
nothing.

The crossings are defined as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - fast_hot_low
     - ff
     - 1.08 V
     - 125 C
     - bcs
   * - slow_bcs
     - ss
     - 1.08 V
     - 125 C
     - bcs
   * - fast_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs

2 Records
=========

2.1 Offset-free sensitivity
---------------------------

`make sensitivity-offset-free` bisects the 6 uA pattern's swing at typ with
both sense amplifiers at their balance code. On revision 0b7fa1d
(schematic core, first revised sense-amplifier sizes) it printed
`sensitivity_ua = 0.683` with a resolution of 2.2 %: 0.668 uA gave one error
and 0.683 uA none. The same bench with the trim codes moved off balance
(the CI row) gave 4.78 uA on revision 42fb8ac, so about 4 uA of the figure is
the 4 mV of trimmed offset and the seven-sigma noise shift that every CI run
carries.
