Comparator layout
=================

The comparator is drawn by layout/comparator.py, a klayout.db script that places the kit's PCells
(library SG13_dev) one at a time and draws the wires between them. ``make layout`` writes
build/gds/comparator.gds, which is never committed. The script holds its own copy of the netlist as
rows of devices, so a change to spice/comparator.spice, spice/preamp.spice or spice/latch.spice must
be made there too, and LVS will say so when it is not.

.. image:: plots/comparator_layout.png
   :width: 40%

Floorplan
---------

From the bottom up:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Row
     - Contents
   * - Capacitors
     - Cs (left) and Cd (right), 36.5 um cap_cmim each (2 pF), drawn as mirror images. Each top plate
       leaves on TopMetal1 through a tab near the axis, each bottom plate on Metal5 through a tab on
       the outer side.
   * - T-switches
     - The four PMOS of the T-switches, 1 um by 0.2 um each, with well ties between them.
   * - Middle-node clamps
     - The two clamp NMOS of the T-switches, in a row of their own, so that neither sits beside the
       first pair's outer fingers, which are all on ins.
   * - First pair, lower
     - Dummy, A B B A, dummy. A takes ins and B takes ind, 14 um by 0.3 um per finger.
   * - First pair, upper
     - Swing clamp NMOS, dummy, B A A B, dummy, swing clamp NMOS. With the lower row this is the
       common-centroid ABBA over BAAB.
   * - Tails
     - The eight 4 um by 2 um tail devices, those of the first stage in the middle.
   * - Pair 2
     - A B B A A B B A, 14 um by 0.6 um fingers, dummies at the ends.
   * - Pair 3
     - A B B A A B B A, 7 um by 0.3 um fingers, dummies at the ends.
   * - Loads
     - Six rsil loads of 125 um segments in series (10 for the first stage, 20 for the others), each
       differential pair's two loads at mirror-image places, the first stage's in the middle.
   * - StrongARM core, NMOS and PMOS
     - The input pair, cross-coupled pair, precharge devices and the tail (split in two halves), in
       mirror image with the n side on the left, more than 150 um above the first pair. The SR
       latch's reset side stands at the left end and its set side at the right end, so outn and
       outp never leave these two rows.
   * - Logic, NMOS and PMOS
     - Input drivers, strobe clock gate and output buffer, and at the right end the clamp delay, so
       that azd_b leaves on the side away from az_b.

Every MOS finger is its own PCell instance with ng=1, so LVS sees the schematic's ng=4 devices as
four parallel fingers and merges them. Dummies have gate, source and drain on vss, so LVS drops them.
A substrate tie stands at each end of every NMOS row and between groups of devices, at most about
26 um apart, so every N+ area lies within 15 um of a tie (LU.b allows 20 um).

Wiring
------

Each terminal rises on a Metal2 stub to its net's Metal3 track in the channel just above its row. A
net that is used in more than one channel, or that reaches a capacitor tab, gets a vertical Metal4
spine with a Via3 on each of its tracks. Metal5 and TopMetal1 are used only at the capacitors.

The right half of every row is the mirror image of the left, device for device, so the two sides of
each differential net see the same neighbours. On top of that:

- ins and ind have vss shield tracks on both sides in every channel where they appear. In the
  T-switch channel they share one track, ins on the left and ind on the right.
- The spines of ins and ind, ms and md, and each stage's two outputs are placed at mirror-image x
  positions. Two such spines stay at least 1.8 um apart, and vss runs up the axis between o1n and
  o1p.
- In the StrongARM channels the tracks run supply, outn, strobe, outp, supply, and the lower of each
  pair's stubs rises as far as the higher one, so the two outputs carry the same load (17.55 and
  17.59 fF in the extracted netlist).
- Where a channel holds a mirror pair, its tracks are ordered explicitly, the pair's two tracks span
  mirror-image lengths, and any other track spans its own mirror image. ins and ind swap slots
  between the two first-pair rows.
- A spine that is not part of a pair crosses both nets of a pair or neither, and keeps 3 um from
  paired spines (a supply on the axis excepted). Each tail net has two spines at mirror-image
  places.
- Within a channel the tracks are ordered by stage. o3n moves in phase with o1n at a gain of about
  60, so a few fF between them would close a loop around the second and third stages.
- Spines keep 1 um beside the rsil arrays (see Simulating the extracted comparator).

Ports and probed nets
---------------------

Every port and every inner net that a bench probes has a label in the top cell on its Metal3 track
(bp on its Metal4 pad). After extraction the nets of subcircuits inside the comparator appear flat,
for example xlatch_qi and xfront_xsws_mid, and signoff rewrites a deck's ``v(xdut.xlatch.qi)`` to
match.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Net
     - Kind
     - Note
   * - vdd, vss
     - supply
     - vss is also the substrate, tied in every NMOS row
   * - bp
     - input
     - Cs bottom plate
   * - nbias
     - input
     - Tail gate line from the bias block
   * - pd, az, en, clk
     - input
     - Buffered inside by the input drivers
   * - cmp
     - output
     - SR latch output
   * - ins, ind, o1p, o1n, o3p, o3n, az_b, xfront_xsws_mid, xlatch_qi, xlatch_qbi
     - probed
     - Labelled inner nets

Simulating the extracted comparator
-----------------------------------

Magic extracts the body of every rsil segment as a floating node, which signoff ties to ground
through 1e15 Ohm. With its default Sparse 1.3 solver ngspice factors the resulting matrix about 30
times slower than the schematic's, so every transient deck that holds the comparator asks for KLU
with ``.option klu`` (benches/conversion.py writes it into the conversion decks). The noise deck must
stay on Sparse 1.3, because KLU breaks ``.noise``.

.. list-table:: CPU time of one run at typical, no mismatch, user seconds
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Bench
     - Schematic, Sparse
     - Schematic, KLU
     - Extracted, Sparse
     - Extracted, KLU
   * - offset, 1 pF first stage
     - 29
     - 28
     - 153
     - 43
   * - offset, 2 pF first stage
     -
     - 36
     -
     - 55
   * - bottom_plate
     -
     -
     - 112
     - 38

The loads are drawn as the kit's rsil PCell with serial segments, not as one bent resistor. LVS
merges each string back into the schematic's single device, and the extracted netlist simulates every
segment with its own contact resistance, which adds about 1% to each load.

Results
-------

Figures from the extracted comparator unless a line says otherwise, from the CI run on revision
6aeff9c.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Check or figure (run)
     - Result
   * - DRC, kit deck with the extra rules (signoff run signoff/comparator.toml)
     - 0 errors
   * - LVS (same run)
     - match
   * - Area, CELL.area_um2 (same run)
     - 40,725 um2 (122.7 um by 331.9 um)
   * - Input noise, typical / slow_cold / fast_hot (same run, bench noise)
     - 79.1 / 68.6 / 94.8 uV
   * - LU.b and wide-metal spacing (same run, bench rules)
     - 0 and 0 violations
   * - Auto-zero step, undershoot, every corner (autozero_step)
     - 0%
   * - Auto-zero step, settling to 0.05 mV, typical / slow_cold / fast_hot (autozero_step)
     - 43 / 86 / 38 ns
   * - Phase margin of the auto-zero loop, typical / slow_cold / fast_hot (autozero_loop, schematic
       front end and preamplifiers, since the bench instantiates them directly)
     - 102.1 / 114.4 / 102.0 deg
   * - Offset after auto-zero, no mismatch, typical / slow_cold / fast_hot (offset)
     - 0.049 / 0.042 / -0.007 mV
   * - Offset after auto-zero, 10 mismatch samples, typical / slow_cold / fast_hot (offset)
     - -0.40 to 0.43 / -0.34 to 0.42 / -0.47 to 0.42 mV
   * - Offset after auto-zero, 30 samples of another seed, typical / fast_hot (``make offset-spread``,
       revision 96acea9)
     - sigma 0.33 / 0.43 mV, worst -0.78 / -1.02 mV

Matched nets in the extracted netlist (a short script outside the project read the capacitors of
revision 9487b12's layout):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Nets
     - Total (fF)
     - To vdd (fF)
   * - xlatch_outp, xlatch_outn
     - 17.55, 17.59
     - 4.98, 4.97
   * - ins, ind (vss and bp counted together)
     - 35.71, 35.77
     - 0.11, 0.11
   * - o1p, o1n
     - 79.71, 79.00
     - 0.73, 0.73
   * - o2p, o2n
     - 37.42, 36.03
     - 0.45, 0.44
   * - o3p, o3n
     - 30.43, 29.95
     - 0.74, 0.71
   * - xlatch_dp, xlatch_dn
     - 3.68, 3.69
     - 0.65, 0.65
   * - T-switch middle nodes
     - 3.86, 3.86
     - 0.29, 0.29

The preamplifier outputs differ by about 1 fF, because in ABBAABBA with one-sided gate stubs and
mirrored halves the outer A gates sit beside the dummies and the B gates beside drains. Making
those couplings exactly equal in a copy of the netlist moved the offset by less than 0.001 mV.
``az_b`` couples 1.28 fF to ``azd_b``.

The extracted comparator draws its own mismatch for every finger of the preamplifier pairs and every
rsil segment, where the schematic draws one for each ng=4 device and each load. Its samples are
therefore not the schematic's samples with the same seed, and only their spread compares.
