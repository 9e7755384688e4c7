Oscillator core layout
======================

The core is drawn by one Magic script, ``layout/vco_core.tcl``, which places
the kit's own device generators and paints the wires. ``make layout`` writes
``build/layout/vco_core.gds`` and ``make layout-plot`` draws
``doc/plots/vco_core_layout.png`` from it.

Floorplan
---------

The cell is mirrored about a vertical axis, with tank_p on the left and
tank_n on the right. Each tank node is a metal4 spine 8 um wide, 20 to 28 um
from the axis, running from the coil pins at the top edge down to the last
row of coupling capacitors. Rows of MIM squares hang off each spine, and the
top plates of a row are strapped to the spine in metal4 over their full
plate height, so every tank capacitor reaches the spine through at least
10 um of metal4. The MIMs are turned so that their bottom-plate contacts face
down, which leaves both sides of each plate free for the straps. From the top
the rows are the fixed capacitors (two rows of two), the band bank (four
bank2 units, then two bank1 units and the bank0 unit) and the three coupling
rows, each coupling capacitor drawn as two units.

Between the spines sit the cross-coupled pair at the top, the three band
switches on the axis with their pull-downs beside them and the res_xhigh_po
pull-ups under the spines, and the three decoupling MIMs CD0 to CD2 with the
gate bias resistors on either side. The gates of M1 and M2 cross to the
opposite spine in metal3, one above and one below the pair. The varactors sit
outside the MIM columns, level with their coupling rows: the lvt device on
top and the native devices below it, all native devices of a side inside one
thick-oxide region. A metal3 gate line joins each section to its coupling
plates, and a metal2 line on the outer edge carries vtune to a metal3 channel
under the rows, where it is labelled.

The tail array is a row cell, ``vco_tail_leg`` (the res_high_po leg above its
switch, with tail and vss bars that join by abutment), placed 84 times in two
rows facing each other across a shared tail bar. The upper row holds the 21
fixed legs and the groups of codes 4, 0, 1 and 2; the lower row holds codes 5
and 3. We kept the schematic's shared group nodes (leg_fixed, leg0 to leg5)
and strap each group's leg nodes and gates in metal2 across its legs. The
tail reaches the pair's sources by a metal5 trunk on the axis. vss runs in two
metal2 rails inside the spines, from the fixed capacitors' bottom plates down
to the vss bar of the upper tail row.

Results
-------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Size
     - 260 x 267 um, 69,464 um² as reported by signoff
   * - DRC
     - 0 errors in the kit's KLayout deck and in Magic's full rules
   * - LVS
     - match (``signoff run signoff/vco_core.toml --only drc,lvs,pex``)
   * - tank_p, tank_n
     - 764 fF, 763 fF
   * - vtune
     - 271 fF
   * - tail
     - 126 fF

Most of the tank's wiring capacitance is to the nets of the MIM bottom plates,
which lie under the metal4 straps and spines: on tank_p about 270 fF to vss
and 107 to 152 fF to each gate node.

With the first drawing (fixed MIMs of 24 um) the extracted bands sat 3 to 5 %
below the schematic's: 1.743 to 2.078 GHz at tt, and at ss the fastest band
ended at 1.967 GHz, 83 MHz short of 2.05 GHz (coverage_margin_mhz −82.8).
Between 0.60 and 0.65 pF a side of the wiring acts as fixed tank
capacitance, read from the two ends of the tt range. The fixed MIMs are now
22.3 um (four 1.0 pF units a side in place of 1.17 pF), which puts the
extracted bands back where the schematic had them.

.. list-table::
   :header-rows: 1

   * - Extracted core with its coil (``signoff sim signoff/vco_core.toml core``)
     - tt
     - ss
     - ff
   * - f_low_ghz, f_high_ghz, fixed MIMs 24 um
     - 1.7426, 2.0779
     - 1.6476, 1.9672
     - 1.8482, 2.1953
   * - f_low_ghz, f_high_ghz, fixed MIMs 22.3 um
     - 1.8106, 2.1941
     - 1.7121, 2.0805
     - 1.9186, 2.3125
   * - coverage_margin_mhz (at least 0)
     - 139.4
     - 30.5
     - 31.4

Merged extraction
-----------------

The kit's extraction writes every finger as an instance of its own: 681
devices, against about 250 in the schematic, 372 of them varactor fingers.
ngspice took about eight times as long a simulated nanosecond as with the
fingers merged, and the core's benches made CI miss its time. ``make
extracted`` takes the kit's extraction (``signoff extract`` with the
configuration's own netlist switched off) and merges each group of fingers
with the same terminals and size into one instance with ``m``, giving 143
lines. The [[cell]] key ``extracted`` hands that netlist to every bench.
signoff matches it against the schematic and checks its capacitance in the
pex item, and the LVS item still extracts the drawn layout itself.

Each merged instance carries the mean of its fingers' junction areas and
perimeters, so their sums are kept. The kit's MOSFETs and MIM capacitors
honour ``m``; its poly resistors ignore both ``m`` and ``mult`` (one
instance read the current of one leg with either), so the 96 resistor
instances stay as drawn. The first merge gave a varactor, whose drain and
source are both vtune, twice its junction area, and vtune read 4.15 pF in
place of 3.28 pF. Areas are now kept by terminal, and a test holds that case.

The vco bench at tt on both netlists (``signoff sim signoff/pll.toml vco
--corner tt``), the first from the run on 92939c8:

.. list-table::
   :header-rows: 1

   * - Figure
     - Finger by finger
     - Merged
   * - f_low_ghz, f_high_ghz
     - 1.8106, 2.1941
     - 1.8106, 2.1941
   * - band_range_min_pct, overlap_min_pct
     - 3.7909, 51.272
     - 3.7912, 51.275
   * - code_step_max_pct
     - 4.476
     - 4.52
   * - kvco_mhz_v, vtune_cap_pf
     - 99.46, 3.279
     - 99.45, 3.261
   * - CPU time of the bench
     - about 30 min
     - 2.6 min

One band run (165 ns) took 66.7 s finger by finger and 8.5 s merged, with
the frequency within 0.7 MHz at every vtune step.

Schematic changes
-----------------

The wire-load estimates CW1 (tail, 20 fF) and CW2 (vtune, 25 fF) are gone,
because extraction now gives the real loads. The kit's MIM generator stops at
30 um a side, so each coupling capacitor is two equal squares. With 2.00
fF/um² and 0.19 fF/um the totals hold within 0.04 %:

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Old
     - New
     - Change
   * - CC0P, CC0N
     - 36.5 um, 2692.2 fF
     - 2 x 25.75 um, 2691.4 fF
     - -0.03 %
   * - CC1P, CC1N
     - 33.5 um, 2270.0 fF
     - 2 x 23.63 um, 2269.4 fF
     - -0.02 %
   * - CC2P, CC2N
     - 40.5 um, 3311.3 fF
     - 2 x 28.58 um, 3310.7 fF
     - -0.02 %

Failures on the way
-------------------

- RU pull-ups open at their bank end. The metal2 from each pull-up's top via
  ran away from the via on the left side. We drew it from the far side of the
  via.
- CD0 to CD2 bottom plates off vss. Their metal3 tabs stopped 0.1 um short
  of the via2 on the rails, as did the tabs of the fixed rows. The tabs now
  run past the rails.
- Two native varactors of section 2 on each side had floating gates. The
  metal3 from the outer column's gate vias began beside the vias instead of
  over them.
- 180 met1.4 errors (metal1 enclosure of mcon). The source-to-guard-ring
  metal1 of every tail leg and pull-down ended flush with the mcon. It now
  runs 0.06 um past.
- Six met1.6 errors (metal1 area). The unused bottom gate pads of the 1 um
  pull-downs are smaller than 0.083 um². We widened them.
- 54 m3.4 errors (metal3 enclosure of via2). The via stacks on gate bars and
  on the bias resistors had only the via's own metal3. Each stack now has a
  metal3 pad 0.1 um larger.

Test fault
----------

``tests/faults/layout_vco_core_bias_open.patch`` ends the metal3 gate strips
0.35 um short of the bias resistors' via stacks. DRC stays clean, and LVS
finds the six gate nodes split from their bias resistors.
