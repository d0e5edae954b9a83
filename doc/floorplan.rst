Floorplan
=========

The column is 34 um wide, two pitches of a 17 um array read out at both ends, and its blocks
stack along it. Every cell is drawn exactly 34 um wide, with its supply rails on both long
edges and its through nets on fixed tracks, so that cells abut along the column and columns
abut side by side. The column's height is the figure to keep small.

Order and height
----------------

From the array edge, the blocks follow each other as in the table. vg stays short because the
DAC's steering switches, the pixel switch and the CTIA input meet at one place, and out, held
and the clocks stay on the far side of the CTIA from vg. The heights of drawn cells come from
their layout, and the others are estimates from their schematics (device footprints times 2.5
for routing, and the logic's standard cells at the flow's 40 % utilization in a 28 um die).
Regenerate the table with ``make area``.

.. include:: area.rst

The DAC is placed beside ctia_core, above it in the column. It could instead sit under Cint,
below a continuous vss plane on metal2 that keeps out's plate from the DAC's wiring. That
plane adds about 0.61 pF from out to vss (0.142 pF becomes 0.756 pF in a scratch extraction of
ctia_core drawn with it), and the phase margin in reset at the fast corner falls from 67.9 to
65.2 degrees (stability bench, scratch runs with ctia_core extracted and the DAC on its
schematic). With every drawn cell extracted, the column as drawn keeps 66.9 degrees there
(stability bench, CI run of commit 30623c1). Only Cint's 395 um of plates can cover the DAC,
so the column would come to about 1.84 mm instead of 2.24 mm, and the DAC would have to give up
the met2 straps that join its levels, because the plane takes that layer. The column is drawn
with the DAC beside Cint, 2.24 mm tall, which is over the plan's 1.5 mm goal. The heights
that set it are the DAC (1,081 um, with the substrate ties that Magic's latch-up rule needs in
its tiles) and ctia_core (700 um, of which Cint takes 395 um and the common-centroid input pair
119 um).

.. list-table::
   :header-rows: 1

   * - DAC placement
     - Column height
     - Phase margin in reset, fast corner (scratch runs)
   * - beside Cint (drawn)
     - 2.24 mm
     - 67.9 degrees
   * - under Cint, below a vss plane on metal2
     - about 1.84 mm (estimate)
     - 65.2 degrees (extraction with the plane)

Supply rails
------------

Both rails run the full height of every cell on met3, mirrored about the column's centre line,
so that the vss rails of neighbouring columns meet at their common edge.

.. list-table::
   :header-rows: 1

   * - Rail
     - Layer
     - x (um)
   * - vss
     - met3
     - 0.00 to 0.80 and 33.20 to 34.00
   * - vdd
     - met3
     - 1.20 to 2.00 and 32.00 to 32.80

Devices, plates and each cell's own routing stay between x = 2.40 and 24.00 um where the lane
passes. Two columns side by side, each with sample_hold under ctia_core and skim_dac above it,
passed the kit's KLayout DRC deck with no violation in a scratch run of 2026-12-20. Magic's
rules were not run on that tiling, and the gap that the pixel switch will fill was left empty.

Through-net lane
----------------

Twenty-one nets run from the logic and the bias at the bottom of the column to the pixel switch
and the DAC at the top, past the CTIA's plates. They take a lane of met2 tracks beside the
plates, 0.14 um wide at a 0.34 um pitch, with a vss track on the plates' side and vss tracks on
both sides of iref and the DAC's bias line. iref's gate line carries about 90 pF with no other
filter, so a code line that coupled 0.1 pF onto it would move every bit's current by about 1 %.
Every cell that the lane passes draws its tracks from edge to edge and has them as ports of its
schematic, so its extraction and every bench that holds it see their capacitance. A track
ends in the cell that uses it.

.. list-table::
   :header-rows: 1

   * - Track
     - x (um)
     - Net
     - Ends in
   * - 0
     - 24.50
     - vss (shield)
     - every cell
   * - 1
     - 24.84
     - iref
     - skim_dac
   * - 2
     - 25.18
     - vss (shield)
     - every cell
   * - 3
     - 25.52
     - bias_dac
     - skim_dac (its ibias port)
   * - 4
     - 25.86
     - vss (shield)
     - every cell
   * - 5
     - 26.20
     - fix_sw
     - skim_dac (its fixon port)
   * - 6
     - 26.54
     - pix_sw
     - pixel_switch
   * - 7
     - 26.88
     - test_sw
     - pixel_switch
   * - 8 to 23
     - 27.22 to 32.32
     - d7, db7, d6, db6 and so on to d0, db0
     - skim_dac

Track k lies at x = 24.50 + 0.34 k um.

Pins between cells
------------------

The nets that join neighbouring cells leave and enter them as met2 stubs that reach the cell
edge, labelled on met2.

.. list-table::
   :header-rows: 1

   * - Edge
     - Net
     - x (um)
     - Note
   * - skim_dac top and bottom
     - pix
     - 10.00
     - passes the DAC between vss tracks
   * - skim_dac bottom, ctia_core top
     - vg
     - 8.00
     - 0.40 um wide, between vss shields
   * - ctia_core bottom, sample_hold top
     - out (in of sample_hold)
     - 14.00
     - 0.40 um wide
   * - ctia_core bottom
     - amp
     - 15.00
     - joined to out at the column level
   * - ctia_core bottom, sample_hold top and bottom
     - vcm, ibias, rst
     - 3.00, 3.50, 4.00
     - pass sample_hold
   * - sample_hold bottom
     - smp
     - 4.50
     -
   * - sample_hold bottom
     - held
     - 14.00
     - 0.40 um wide

Inside the drawn cells
----------------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Drawing
   * - skim_dac
     - 34.00 x 1080.55
     - The lane ends at the steering switches in the lowest 79.86 um, which also hold the
       cascodes above the switches, the fixed source and the two res_high_po resistors in 18
       segments each. Bit 7's cascode reaches x = 31.3 um, where the lane has ended. Above them the
       gate array takes x = 0.47 to 33.48 um, under the rails, in eight tiles of six 19 um
       poly levels and 46 diffusion columns, with one more tile of three levels on top. pix
       runs the full height at x = 10.00 um between vss tracks at 9.60 and 10.40 um, and a
       vss track at 7.30 um runs beside vg up to the first tap strip.
   * - ctia_core
     - 34.00 x 699.92
     - Cint's eight plates fill the top 395 um between x = 3.4 and 23.8 um, with vg taken
       out at the top edge. Below them are the common-centroid input pair, then the NMOS
       load, the second stage and the PMOS mirrors under the Miller capacitor. rst leaves its
       pin at once and climbs at x = 4.45 um, and a vss track takes its place beside ibias.
   * - sample_hold
     - 34.00 x 40.50
     - The hold capacitor sits below one NMOS row and one PMOS row. A vss track 0.30 um wide
       at x = 5.00 um separates vcm, ibias, rst and smp from the rest of the cell.

In sample_hold, rst still runs 0.5 um from ibias for the cell's 40.5 um (3.1 fF), which raises
the drawn core's INL from 0.020 to 0.035 % (scratch run with both cells extracted). A vss
track between the two, with rst moved to x = 4.45 um as in ctia_core, would remove it when
the cells below the S/H are drawn.
