lo_core layout
==============

lo_core holds the polyphase network, the four limiters and the eight mixer switches, the part of
the downconverter whose matching sets the image rejection. It is drawn by one Magic Tcl script,
``layout/lo_core.tcl``, from the kit's device generators and its own straight wires. ``make layout``
runs it, writes ``build/gds/lo_core.gds``, extracts the layout with ``signoff extract`` and merges
the parallel fingers of the extracted netlist for simulation (below). ``make picture`` redraws the
figure with KLayout.

.. image:: img/lo_core.png
   :width: 480

Floorplan
---------

The LO enters at the bottom edge and runs upwards through the block: the polyphase network
(84 x 57.3 um) at the bottom, one row of limiters (14 x 39 um each) above it, and the two mixers
(26 x 16.4 um each) at the top, where the RF port and the four baseband pins leave. vdd and vss run
as metal4 straps down both sides, and every block's metal2 rails reach both straps. The cell is
126 x 132.7 um (16,720 um2).

Apart from the inside of the polyphase network, the block is a mirror image of itself about its
vertical axis. The I side (ip, in, mixer I) lies left of the axis and the Q side (qn, qp, mixer Q)
right of it, so every wire of the I path has a Q twin of the same length and surroundings.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
   * - lo_p, lo_n
     - metal3
     - bottom, 36 um apart, mirrored about the axis
   * - rf_p, rf_n
     - metal4, metal5
     - top, both on the axis
   * - bbi_p, bbi_n, bbq_p, bbq_n
     - metal3
     - top, above their mixers
   * - vdd, vss
     - metal4
     - the straps, labelled at the top left

The gate nets lo_ip, lo_in, lo_qp and lo_qn carry labels on their metal3 lines between the limiters
and the mixers, so benches can probe them (the start-up bench does).

Polyphase network
-----------------

The four phases sit in the four quadrants round a common centre: ip top left, qp top right, in
bottom right and qn bottom left, so the ring ip, qp, in, qn goes round the centre and every
capacitor that joins a phase to the next crosses one axis. The four slices are one drawing,
mirrored about both axes, so every resistor runs in the same direction, every MIM is the same
square, and every phase has the same neighbours. The mid-node links at the axes are matched
stubs that each slice draws whether it uses them or not.

The outputs leave on metal3 trunks at 7 and 21 um either side of the axis. The top slices step out
to their own trunks on metal2. The bottom slices' trunks lie 7 um into the other half, so their
jogs run below the slices, past the ends of the resistors, on tracks 1.4 um apart. This placement
came from a failure of the first drawing, whose output jogs ran side by side across the whole
width (doc/failures/lo_core_output_coupling.rst).

Limiters and mixers
-------------------

The limiter row holds seven cells at a 14 um pitch: dummy, ip, in, dummy, qn, qp, dummy. The four
limiters are identical translated copies that abut and share their rails, and each limiter's only
live neighbour is its opposite phase, because the middle dummy keeps in and qn apart, which are
neighbours in the ring. A dummy repeats the limiter's devices with every terminal on a rail, so
netgen drops it as shorted.

Each polyphase output steps 7 um outwards to its limiter over the same metal3 jog, and each limiter
output climbs straight to its mixer's gate pin, so the four gate lines have one length. The metal3
lines over the dummies are tied to vss and give the outer lines the same neighbours as the inner.

Each mixer is a 2 x 2 array of the 14-finger switches. Its right column is the left one mirrored
with bb_p and bb_n exchanged, so lo_p and lo_n, and bb_p and bb_n, see the same wiring (lo_p and
lo_n extract to 14.13 and 14.14 fF in the mixer alone). Mixer Q is mixer I mirrored about the
block's axis. Their rf pins face each other across the axis and are joined by metal3 bridges, from
which rf_p rises on metal4 and rf_n on metal5, both on the axis, so each mixer sees the same RF
wiring.

Checks
------

``signoff/lo_core.toml`` judges the drawing at the three corners of the locked limits: the kit's
KLayout and Magic DRC, LVS by Magic and netgen against ``circuits/lo_core.spice`` (which keeps no
estimated wire loads), extraction, and one row of its own from the lo bench on the extracted block:
the I/Q error of the gate phases, each mixer's pair of gates taken as its LO, at most 0.4 degree.
The phase-error budget gives the gates 0.3 degree of systematic error for layout on top of the
nominal circuit's 0.1 degree.

.. list-table:: ``signoff run signoff/lo_core.toml``, extracted (reduced) lo_core
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Gate I/Q error (row, at most 0.4 deg)
     - 0.337 deg
     - 0.150 deg
     - 0.175 deg
   * - Worst phase error between any two gates (printed)
     - 0.672 deg
     - 0.477 deg
     - 0.732 deg
   * - Schematic gate I/Q error, for comparison
     - 0.068 deg
     - 0.139 deg
     - 0.058 deg

The worst pair is ip against in, the two gates of mixer I, which skew by the LO's feed-through
to out_ip in the polyphase input routing. That skew does not turn I against Q. The schematic figures come from the
lo bench on ``circuits/lo_core.spice`` (``signoff sim`` of a configuration kept outside signoff/
that lists lo_core with no layout), and lo_core.area_um2 = 16720 and lo_core.wiring_fF = 854 from
the signoff run.

A planted fault, ``tests/faults/mixer_gate_via_missing.patch``, leaves out the via from the lo_n
wire to the lower gate strap of one switch in each mixer. LVS of lo_core catches it, because the
fingers on that strap lose their gate.

Extraction for simulation
-------------------------

Magic extracts every finger as its own transistor and keeps the dummies, 322 transistors against
the schematic's 48, and the chain, trim and start-up benches took about twice their CPU time on
that netlist (one run each at tt: 3.87, 8.44 and 6.54 CPU-minutes), far past the CI budget.
``layout/reduce.py`` merges fingers that share model, length, gate, bulk and their pair of
source/drain nets into one instance with the widths, finger counts and junction areas summed,
drops devices whose terminals all sit on one net, and keeps every wiring capacitor. signoff takes
that netlist through its ``extracted`` key, checks that it matches the schematic and holds Magic's
capacitance, and simulates it in both configurations. doc/accuracy.rst compares it with the
unreduced extraction.
