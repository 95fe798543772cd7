=============================
Haadex configuration logic
=============================

1 Design
========

``rx_config`` (``rtl/rx_config.sv``) holds the four six-bit trim codes and
the two-bit duty code of the receiver in registers, and drives the trim and
duty pins of ``rx`` from them. The registers are written over a synchronous
serial port clocked by the 100 MHz configuration clock. A register changes
only on the first clock edge after a whole frame, so the codes at the
receiver are static while data runs and while a frame is shifted in.

Reset is asserted asynchronously by ``rst_n`` and released through a
two-stage synchroniser on the configuration clock. Reset sets every trim
code to mid-scale (32), which is the untrimmed state of the sense
amplifiers, and the duty code to 1, the default of the bench's duty word.

Synthesis in the stock flow gives 41 flip-flops and 113 cells with a cell
area of 2997 um2.

2 Ports
=======

The ports of ``rx_config`` are listed below. Trim bit 0 drives pin ``t1a0``
of ``rx``, and so on up to bit 5.

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 50

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk``
     - in
     - 1
     - 100 MHz configuration clock, rising edge active
   * - ``rst_n``
     - in
     - 1
     - reset, active low, asynchronous assertion
   * - ``cs_n``
     - in
     - 1
     - chip select, active low, frames a write
   * - ``sdi``
     - in
     - 1
     - serial data, sampled on the rising edge
   * - ``t1a``, ``t1b``
     - out
     - 6 each
     - trim codes of sense amplifier 1, nodes a and b
   * - ``t2a``, ``t2b``
     - out
     - 6 each
     - trim codes of sense amplifier 2, nodes a and b
   * - ``duty0``, ``duty1``
     - out
     - 1 each
     - duty code (non-overlap of the phase generator), bit 0 and bit 1

3 Registers
===========

The register map is given below. A positive difference b - a of one
amplifier's codes lowers that amplifier's threshold on the held difference
by one LSB a code.

.. list-table::
   :header-rows: 1
   :widths: 10 12 8 10 40

   * - Address
     - Register
     - Width
     - Reset
     - Pins of ``rx``
   * - 0
     - ``t1a``
     - 6
     - 32
     - ``t1a0`` to ``t1a5``
   * - 1
     - ``t1b``
     - 6
     - 32
     - ``t1b0`` to ``t1b5``
   * - 2
     - ``t2a``
     - 6
     - 32
     - ``t2a0`` to ``t2a5``
   * - 3
     - ``t2b``
     - 6
     - 32
     - ``t2b0`` to ``t2b5``
   * - 4
     - ``duty``
     - 2
     - 1
     - ``duty0``, ``duty1``
   * - 5 to 7
     - none
     -
     -
     - a frame to these addresses changes nothing

4 Write format
==============

A frame is exactly nine bits, shifted in on ``sdi`` at the rising edges of
``clk`` while ``cs_n`` is low. The bit order is given below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 50

   * - Edge
     - Bit
     - Content
   * - 1 to 3
     - 8 to 6
     - address, most significant bit first
   * - 4 to 9
     - 5 to 0
     - data, most significant bit first

The host drives ``cs_n`` and ``sdi`` on the falling edge of ``clk``. The
write takes place at the first rising edge at which ``cs_n`` is high again,
so ``cs_n`` must be high for at least one rising edge between two frames.
A duty frame carries the code in data bits 1 and 0, and bits 5 to 2 are
ignored.

A frame is refused, and every register keeps its value, in the cases
below.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Frame
     - Reason
   * - fewer than nine bits
     - the bit count at the end of the frame is not nine
   * - more than nine bits
     - the bit count saturates at ten and stays there
   * - sent while ``rst_n`` is low
     - the shift register and the bit count are held in reset
   * - begun before reset ends
     - the bit count leaves reset at ten and clears only while ``cs_n`` is
       high
   * - address 5, 6 or 7
     - no register is decoded

5 Testbench
===========

The ``logic`` bench (``python3 -m haadex.logic``) compiles ``rx_config``,
the receiver model ``model/rx_model.sv`` and the testbench
``tests/logic/rx_config_tb.sv`` with Icarus Verilog and prints
``failures``, the number of failed checks. ``rx_config`` drives the model's
trim and duty pins, and every register check reads the model's own pins.
The checks are the following.

1. Reset values, with reset held and after its release.
2. Each register written through the port in turn, all registers compared
   after every frame, and duty codes 0 to 3.
3. Frames of 8, 6, 10 and 18 bits and a frame to address 5, each leaving
   every register unchanged.
4. A frame while ``rst_n`` is low and a frame that reset ends after three
   bits, each leaving the reset values.
5. No output of ``rx_config`` moves while ``cs_n`` is low, over every frame
   of the bench.
6. The model's decisions on alternating eight-bit runs with 80 uA of mean
   light and a 4 uA swing, on the error benches' clock and hold edges. The
   decisions are read at the error benches' fixed latency (d1 for even
   bits, d2 for odd bits, 2 ns after the bit's end) and counted over 64
   bits for each code set, after 4 us for the DC loop to settle.

The decision checks of step 6 and their results are listed below. A code
pair of (0, 63) lowers the amplifier's threshold by 63 LSB (about 30 mV at
0.85 V), more than the step of about 14 mV that a 4 uA swing leaves on the
input node in one bit, so that amplifier decides 1 on every bit and misses
each 0. The pair (63, 0) raises it by as much, so the amplifier misses each
1. A far code must give at least 8 errors of its amplifier's 32 bits, and
every other count must be 0.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30

   * - ``t1a``, ``t1b``
     - ``t2a``, ``t2b``
     - Errors of amplifiers 1 and 2
   * - 32, 32
     - 32, 32
     - 0, 0
   * - 0, 63
     - 32, 32
     - 16, 0
   * - 32, 32
     - 32, 32
     - 0, 0
   * - 32, 32
     - 63, 0
     - 0, 16
   * - 32, 32
     - 32, 32
     - 0, 0

These counts and the figures below come from ``signoff sim signoff/rx.toml
logic --corner typ --out build/signoff/logic`` on revision bbf333b, with the
receiver model of revision 56ca682 in ``model/rx_model.sv``. The run took
3.4 CPU seconds.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14

   * - Figure
     - Value
     - Limit
   * - ``failures`` (of 151 checks)
     - 0
     - 0
   * - ``unknown_outputs`` (of 26 bits)
     - 0
     - 0

6 Reset test
============

The same bench's second Icarus run (``tests/logic/rx_config_reset_tb.sv``)
drives ``rst_n`` from unknown to low with the clock stopped and ``sdi``
unknown, starts the clock, releases reset, and looks at every output bit of
``rx_config`` at each of these three points. It prints
``unknown_outputs``, the number of output bits (out of 26) that were x or z
at any look. Its result is in the table of section 5.

7 Physical design
=================

``python3 -m haadex.flow`` runs the stock OpenROAD flow (``$FLOW_HOME``,
platform ihp-sg13g2) with ``flow/config.mk`` and ``flow/rx_config.sdc``
from synthesis to detailed route, in the run folder under ``build/``. It
then extracts the routed wires with OpenRCX and reports the worst setup and
hold slack at each corner (``flow/slack.tcl``), and counts the markers of
the detailed router's DRC report. The script fails when a step of the flow
fails or a report is missing.

The settings that differ from the platform's defaults are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 20 40

   * - Setting
     - Value
     - Reason
   * - ``CORNERS``
     - slow fast
     - the flow repairs both corners, not one
   * - ``HOLD_SLACK_MARGIN``
     - 0.2 ns
     - keeps hold slack positive after routing at fast
   * - ``MAKE_TRACKS``
     - 0.48 x 0.42 um on Metal1 to Metal5
     - tracks on the cells' own grid
   * - ``FASTROUTE_TCL``
     - adjustment 0.3
     - shorter routing
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty fanout limit of 8
   * - ``FILL_CELLS``
     - fill only
     - no decap cells
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 25 %, 0.60
     - small block inside the platform's power ring
   * - ``NUM_CORES``
     - 2
     - more threads only add CPU time on a block this small

The SDC sets a 10 ns clock with 0.1 ns of uncertainty, 2 ns of input and
output delay on every port, and a derate of 1.05 on late and 0.95 on early
delays. The slow corner is sg13g2_stdcell_slow_1p08V_125C and the fast
corner sg13g2_stdcell_fast_1p32V_m40C.

The results below come from ``signoff sim signoff/rx.toml flow --corner typ
--out build/signoff/flow`` on revision 1c9f63f, which took 91 CPU seconds
(72 s of wall time).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Figure
     - slow
     - fast
     - Limit
   * - setup slack, ns
     - 6.161
     - 7.151
     - at least 0
   * - hold slack, ns
     - 0.603
     - 0.197
     - at least 0
   * - routing violations
     - 0
     -
     - 0

The die is 144.5 x 144.5 um, and the placed cells with the flow's buffers
take 4551 um2 (39 % of the core).

8 Planted fault
===============

``tests/faults/frame_count_saturates_early.patch`` lets the bit count
saturate at nine instead of ten. The count then leaves reset at nine, so
the first edge after reset writes zero to ``t1a``, and a long frame or one
that reset ends halfway writes its last nine bits. The fault is aimed at
the ``logic_failures`` row. ``python3 -m haadex.logic`` on a patched copy of
revision bbf333b with the model of revision 56ca682 printed ``failures = 9``.
The check after reset fails, the ten-bit frame writes ``t2a``, which stays
wrong through the next two checks, and the frame across the end of reset
writes ``t1b``, which stays wrong through the next four.
