==========================
Haadex drawn core cells
==========================

1 Design
========

The sampler and the sense amplifier with both of its trim banks are drawn
by one KLayout script, ``layout/core.py``, from the kit's PCells (library
SG13_dev: ``nmos``, ``pmos`` and ``cmim``). Wires, vias, taps and port labels
are placed by coordinates. The device sizes sit in three tables at the top
of the script (``SAMPLER``, ``SENSE_AMP`` and ``TRIM_BANK``), so a size
change in the schematics is a one-line edit there. The script writes
``build/layout/sampler.gds`` and ``build/layout/sense_amp.gds`` and a picture
of each cell into ``doc/plots``, and it runs in about 4 s with

    make layout

Both cells are signed off by configurations of kind analog of their own
(``signoff/sampler.toml`` and ``signoff/sense_amp.toml``) with the receiver's
typ, slow and fast corners. ``signoff/rx.toml`` gives both cells their
``layout`` key, so every bench of the receiver simulates the extracted
netlists (Magic, capacitance only).

2 Sampler
=========

The two hold nodes are interleaved in one MIM array of 1.3 x 1.3 um units,
four units a node, which is drawn over the transmission gates. The array
has nine columns: the hold columns v1, v2, v1, v2 alternate with dummy
columns, and a dummy row lies above and below. The dummy columns are tied
to vss on TopMetal1 and shield the hold columns from each other. The bottom
plate is one vss sheet on Metal5. Each hold column is tapped through a hole
in that sheet between its two units and runs down on Metal4 under the
sheet.

The two transmission gates are mirror images about the cell's centre line,
and each has its 1.15 x 1.15 um feedthrough MIM outside the array on its
own side. vin runs on Metal3, the four phases on Metal2 and the hold nodes
on Metal4. v1 and v2 each join their two columns with one Metal3 run, both
runs over the n-well.

3 Sense amplifier
=================

The transistors form six rows about a vertical mirror axis, from the bottom:
the bias device in one row of 12 fingers of 8 um, the tail switch, the input pair,
the NMOS latch pair, the PMOS latch pair and the reset devices. The input
pair and both latch pairs are split into two fingers a side and placed as
ABBA with a dummy at each end. Input-pair dummies are tied to the tail, NMOS
latch dummies to vss and PMOS latch dummies to vdd, with every terminal on
the one net, so LVS drops them.

Each pair's nets run on two Metal2 tracks between the rows. A net takes the
near track on one side of the axis and the far track on the other, and the
two nets change tracks at the axis along mirror-image paths. Both sides of
a track reach equally far out. Drain and source stubs of the rows above
and below share one via on a track.

The trim banks lie left (``xp``, ``ta0`` to ``ta5``) and right (``xn``,
``tb0`` to ``tb5``) of the transistors and mirror each other about the axis.
Each bit stacks its coupling MIM under the node spine on TopMetal1, its
divider MIM on the vss sheet further out, and its switch next to a vertical
substrate tap. Every MIM is drawn at its schematic size. The divider's top
plate reaches the coupling MIM's bottom plate through one TopVia1.

The inputs run on Metal2 with one Metal3 jumper, lat runs on Metal4 only
(top and bottom buses and two edge tracks), and lat never runs next to an
input track. The tail runs on two Metal4 tracks clear of the crossings.

4 Ports
=======

Every port is labelled on metal in the top cell, with the subcircuit's port
name. The labels are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 30 12

   * - Cell
     - Ports
     - Metal
   * - sampler
     - vin
     - Metal3
   * - sampler
     - phi1, phi1_b, phi2, phi2_b
     - Metal2
   * - sampler
     - v1, v2
     - Metal4
   * - sampler, sense_amp
     - vdd, vss
     - Metal1
   * - sense_amp
     - inp, inn, bias, ta0 to ta5, tb0 to tb5
     - Metal2
   * - sense_amp
     - outp, outn
     - Metal3
   * - sense_amp
     - lat
     - Metal4

5 Results
=========

The checks below come from ``signoff run signoff/sampler.toml`` and
``signoff run signoff/sense_amp.toml`` on the script as committed. The
sense amplifier is drawn at the sizes of commit 79632ba of its schematics,
without their five wire-load lines, which a drawn cell loses, and with the
bias device of commit a095880 (12 fingers of 8 um in place of 64 of 2 um, so
that each extracted amplifier has 52 MOS devices rather than 104). The
sense amplifier's figures are from ``signoff run signoff/sense_amp.toml``
and ``signoff extract`` on that commit.

.. list-table::
   :header-rows: 1
   :widths: 26 22 22

   * - Check
     - sampler
     - sense_amp
   * - DRC, kit deck
     - 0 errors
     - 0 errors
   * - LVS
     - match
     - match
   * - Area
     - 478.4 um2 (35.9 x 13.3 um)
     - 1910.6 um2 (47.8 x 40.0 um)
   * - Extracted wiring
     - 31.1 fF
     - 108.8 fF
   * - Planted fault
     - none
     - latch_gates_uncrossed, caught by LVS

The extracted wiring capacitance of each node of a matched pair, summed
over all of its coupling capacitors, is listed below, from
``signoff extract`` of each configuration.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 12 20

   * - Pair
     - First node
     - Second node
     - Difference
     - Coupling within the pair
   * - v1, v2
     - 9.64 fF
     - 9.81 fF
     - 1.8 %
     - 0.20 fF
   * - xp, xn
     - 12.79 fF
     - 12.57 fF
     - 1.6 %
     - 0.89 fF
   * - outp, outn
     - 5.60 fF
     - 5.69 fF
     - 1.6 %
     - 1.97 fF
   * - inp, inn
     - 2.43 fF
     - 2.32 fF
     - 4.3 %
     - 0.71 fF

The rows of the two configurations are given below. The hold step error is
the held step v1 - v2 less the vin step between the two hold edges, on the
8 uA ramp at 0.72 to 0.99 V (``benches/sampler_hold.sp``). Its limit is the
error budget's 2.0 mV for charge injection and hold-node sharing. The
decision time runs from lat1 rising to the outputs parting by half the
supply, with 1 mV held by the sampler at 0.72 and 0.98 V
(``benches/sense_amp_decision.sp``). Its limit is the shortest non-overlap.
The schematic line is ``signoff sim signoff/sense_amp.toml decision --corner
CORNER --schematic`` on the schematic without its wire loads.

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 12 12 12

   * - Row
     - Limit
     - typ
     - slow
     - fast
     - Status
   * - hold_step_error
     - 2.0 mV
     - 0.81 mV
     - 0.87 mV
     - 0.89 mV
     - met
   * - decision_time, drawn
     - 0.4 ns
     - 1.06 ns
     - 1.51 ns
     - 0.78 ns
     - missed
   * - decision_time, schematic
     - 0.4 ns
     - 0.86 ns
     - 1.12 ns
     - 0.77 ns
     - missed

The hold bench also prints the pedestal. On the drawn sampler the held
value lies below vin at the hold edge by up to 32.4, 34.6 and 29.8 mV at
typ, slow and fast.
The decision bench decides one of its four cases the wrong way at every
corner, so the amplifier and sampler together are more than 1 mV off
balance with nominal devices.

The receiver's kick bench of commit 79632ba was run at typ on the drawn
cells and on the schematics at the same sizes without their wire loads,
with ``signoff sim signoff/rx.toml kick --corner typ`` and the same command
with ``--schematic``. The drawn run took 8 min 13 s. Its figures are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 26 12 14 14

   * - Figure
     - Limit
     - Drawn cells
     - Schematics
   * - step_spread_mv
     - 0.5 mV
     - 0.73 mV
     - 1.48 mV
   * - threshold_shift_mv
     - 1 mV
     - 0.05 mV
     - 0.12 mV
   * - threshold_mv
     - (printed)
     - -3.50 mV
     - -0.80 mV

6 Open items
============

The trim banks are drawn as the schematic gives them: each coupling MIM is
one rectangle of 1, 2, 4 or 8 areas of the 1.15 x 1.15 um unit, the
dividers are single MIMs of other sizes, and neither column has dummies.
Unit arrays with dummies around them need the schematic to list each
capacitor as units of one size.

The sense amplifier's schematic still holds five ``cparasitic`` wire loads,
which LVS refuses, while its owner revises the block. The results above
were taken with those five lines removed. The decision time misses its
limit on the schematic as well as on the drawn cell, and the drawn
internal nodes carry 12.5 fF of wiring against the 0.5 fF that the
schematic estimated. Of that, 4.9 fF couples xp to the trim bank's middle
nodes, where the 1.64 um TopMetal1 spine overhangs the narrower coupling
MIMs, and 4.5 fF goes to vss. Two sense amplifiers beside each other
(95.6 x 41.3 um) and the sampler above them (35.9 x 13.3 um) fit in
95.6 x 54.6 um, within the planned 100 x 60 um.
