Drawn core
==========

`vco_core` is drawn by one Magic script, `layout/vco_core.tcl`, from the kit's device
generators. Every device size and the floor-plan spacings are variables at the top of the
script, so a change of the pair, clamp or switch sizes is an edit of numbers. `make layout`
draws build/layout/vco_core.gds, adds EXTBlock (and nSD on rhigh) over the resistors with
`layout/extblock.py` and writes the tank wiring resistance to build/layout/vco_core.wires.
It then runs `signoff extract` and `tcl/extracted.tcl`, which put that resistance in series
with each tank branch of the extracted netlist (build/layout/vco_core.sim.spice). LVS
compares against the schematic netlist build/xschem/vco_core.spice as written by `make
netlists`, because the schematic has no estimated wire loads left. `make layout-plot` draws
doc/vco_core.png. The cell passes the kit's KLayout DRC and matches the schematic in
`signoff run signoff/vco_core.toml`, with an area of 36,698 um2.

Floor plan
----------

The core is symmetric about the tank axis, with tankp on the left and tankn on the right.
From the top:

.. list-table::
   :header-rows: 1

   * - row
     - contents
   * - source capacitor
     - Csrc, bottom plate down to the vdd rail, top plate down to the tail's source band
   * - tail
     - ten tail units and the replica in one row (ln lp ln lp ln rep ln lp ln lp ln) with a dummy at each end, in a vdd well, and the gate tracks of gate_rep, gate_lp and gate_ln below it
   * - pair
     - Mpairp and Mpairn in two segments each, common centroid (a b b a) with end dummies, in a well on `source`, with the fixed capacitors Cfixp (left) and Cfixn (right) outside the well
   * - clamp
     - the six clamp devices, ordered so that each side's tank ends sit on that side's trunk, in a vdd well
   * - varactors
     - two segments a side in a vtune well
   * - varactor gate bias
     - coupling capacitors on the trunks, with Rbias, Rgate, Ctap and Msettle beside each one
   * - bank
     - the band capacitors outward from the axis (bit 0, 1, 2), topmetal1 strap over each side
   * - switches
     - equal switch units in four columns a side (bit 0, bit 1, bit 2, bit 2 outward from the axis) and four rows, each row with the band tracks of its bits above and a vss rail below. A 2.5 um metal4 lane runs down each column from a tab under its bank group, through the drain band of every unit in the column, to the plate resistor's track
   * - holds and inverters
     - plate resistors, bit inverters and the plate tap under the axis

The tank nets rise from the pair's metal3 drain bands to topmetal1 straps, and a 3 um
topmetal1 trunk on each side carries them down over the clamp straps, the coupling
capacitors and the bank strap. The ports sit where each trunk meets its pair strap, which
is where the coil lands.

Cfixp and Cfixn sit beside the pair, 1 um outside its well ring and mirrored about the
axis, in space that the wider tail and clamp rows leave free, and add no area. Each top
plate hangs on a 2 um topmetal1 tab from its own trunk at the height of the tankn strap,
which keeps the tankn tab clear of the end of the tankp strap on that side. The bottom
plates are joined by a 1.6 um metal5 bar across the axis, midway between the clamp strap
and the tabs, and a 1 um metal5 lane runs down the axis between the coupling and bank
capacitors to the first vss rail. The differential current flows through the bar from
plate to plate, and the lane carries only the common mode. The capacitor side is
`fixed_side` at the top of the script, and a larger capacitor grows outward and upward
from the same inner and lower edges.

Rbias is drawn as 16 straight rhigh segments in series, because netgen adds series
lengths and a bent resistor would read long in LVS.

Each pair segment and each clamp device reaches only its own bands on metal2: the drain
stripes cover 45% (pair) or 40% (clamp) of the finger at the drain band's end and the
source stripes 40%, which keeps the source-to-drain stripe coupling off the tank.

Tank wiring resistance
----------------------

build/layout/vco_core.wires has one line a branch, `NET INSTANCE OHMS`. NET is tankp or
tankn, INSTANCE is the schematic instance name without its leading X, and OHMS is the
resistance of the drawn wiring from that net's port to the terminal. Every terminal on a
tank net has a line: each coupling, bank and fixed capacitor, the tank end of each clamp
device, and the drain and the gate of each pair device, so Mpairp and Mpairn appear once
on each net. The figure is meant to go in series with that branch of the extracted netlist.

The script computes it while it draws, with the typical values of the kit's Magic
extraction rules:

.. list-table::
   :header-rows: 1

   * - layer
     - resistance
   * - Metal1
     - 0.110 ohm/sq
   * - Metal2 to Metal5
     - 0.088 ohm/sq
   * - TopMetal1
     - 0.018 ohm/sq
   * - Via1 to Via4
     - 9.0 ohm a cut
   * - TopVia1
     - 2.2 ohm a cut

Runs are taken along the drawn centre lines at the drawn width. Where a trunk crosses a
coupling capacitor, the run takes the width of the top plate. A fixed capacitor counts
down the trunk to the middle of its tab and along the tab to the middle of the capacitor.
A metal3 band counts from its via stack to the middle of the device it feeds. The number
of cuts in a via rectangle follows the squares rules of Magic's GDS output (0.19 um cuts at
0.22 um spacing for Via1 to Via4, 0.29 um in arrays of 1.43 um or more, 0.42 um TopVia1
cuts at 0.42 um spacing with a 0.1 um border), which matched the written GDS within one
column of cuts a stack.
Parallel paths are combined: the two stacks of a pair segment, then the two segments of a
side. A pair gate is reached through the nearest stack of its net and its metal4 lane.
The file holds typical values and does not follow the corner.

.. list-table::
   :header-rows: 1

   * - instance
     - tankp
     - tankn
   * - Ccplp, Ccpln
     - 0.182
     - 0.152
   * - Cb0p1, Cb0n1
     - 0.278
     - 0.248
   * - Cb1p1 to Cb1p2, Cb1n1 to Cb1n2
     - 0.238 to 0.253
     - 0.209 to 0.224
   * - Cb2p1 to Cb2p4, Cb2n1 to Cb2n4
     - 0.263 to 0.330
     - 0.234 to 0.300
   * - Cfixp, Cfixn
     - 0.130
     - 0.101
   * - Mclamppn1, Mclampnp3
     - 1.852, 1.864
     - 
   * - Mclamppn3, Mclampnp1
     - 
     - 1.892, 1.882
   * - Mpairp
     - 0.594 (drain)
     - 2.360 (gate)
   * - Mpairn
     - 2.305 (gate)
     - 0.598 (drain)

The two nets differ by up to 0.03 ohm on the capacitors because the tankp port sits on the
upper pair strap and the tankn port on the lower one, 4.9 um apart. A pair gate is mostly
the metal3 band from the nearest stack of its net and its lane's via cuts.

Tank capacitance row
--------------------

signoff/vco_core.toml has one row, `core_tank_cap`: the differential capacitance of the
extracted core alone at 2.44 GHz, band code 4, Vtune 0.6 V, with the tail at 2 mA
(bench/core_tank.sp, which subtracts a second coil's admittance). Its limits come from the
schematic run through the same bench at the row's three corners (`signoff sim
signoff/vco_core.toml core_tank --corner CORNER --schematic`):

.. list-table::
   :header-rows: 1

   * - corner
     - schematic
     - extracted
     - drawn wiring
   * - tt
     - 784.8 fF
     - 827.9 fF
     - 43.1 fF
   * - ss_hot
     - 800.2 fF
     - 851.0 fF
     - 50.8 fF
   * - ff_cold
     - 776.4 fF
     - 810.4 fF
     - 34.1 fF

The lower limit (770 fF) is the schematic at ff_cold. The upper limit (860 fF) is the
schematic at ss_hot plus an allowance of 50 fF for the drawn wiring, which is the most that
the layout before the fixed capacitors added over the same schematic without them (32 to
49 fF over the corners). Both are rounded outward to 10 fF. The fixed capacitors' tabs,
bar and lane add about 2 fF more, so the extracted core is 9 fF inside the upper limit at
ss_hot. A larger allowance will be needed if the tank wiring grows.
