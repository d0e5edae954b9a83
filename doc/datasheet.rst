Pitskim datasheet
=================

Pitskim reads one column of an uncooled microbolometer array on SKY130 at 1.8 V and trims each
pixel's offset on chip. A CTIA integrates the difference between the pixel current and the
blind pixel's for 20 us on 16 pF, a transmission-gate sample-and-hold keeps the result, and an
8-bit skimming DAC adds a trim current at the CTIA's virtual ground. While the shutter is
closed, the comparator checks the held output against vref after each window, and the search
logic sets one DAC bit per window, MSB first.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
     - one supply for analog and logic
   * - vcm
     - input
     - 0.5 V
     - virtual-ground reference, gate load only
   * - vref
     - input
     - 0.95 V
     - comparison level, gate load only
   * - iref
     - input
     - 1.5 uA into the column
     - DAC reference, equal to the MSB
   * - pix
     - analog
     - 0.5 V
     - pixel line, bolometer to vss
   * - blind
     - analog
     - 0.5 V
     - blind pixel line, which is the virtual ground itself
   * - held
     - output
     - 0 to vdd
     - held output, linear from 0.5 to 1.4 V
   * - clk
     - input
     - 1 MHz
     - clock, 5 ns edges
   * - rst_n
     - input
     - logic
     - asynchronous reset of the search logic
   * - integ
     - input
     - logic
     - integration window, 20 us high and 4 us low
   * - cal
     - input
     - logic
     - searches while high (shutter closed)
   * - test
     - input
     - logic
     - production test mode
   * - test_code[7:0]
     - input
     - logic
     - tester's DAC code
   * - code[7:0]
     - output
     - logic
     - DAC code in use
   * - done
     - output
     - logic
     - a search has finished and its code is in use
   * - stalled
     - output
     - logic
     - a search was abandoned because integration windows stopped

Apply integ edges between clk rises, at least 0.5 us from either rise.

Operation
---------

The net current that leaves vg is integrated on Cint, so the held output is

   Vheld = vcm + (vg/(R + Ron) + code x LSB - (1.0 V - vg)/100 kOhm - 1.5 uA) x Tint/Cint

where R is the bolometer, Ron the pixel switch and LSB is close to iref/128 = 11.72 nA. With
1.5 uA into iref the dac bench measures an end-point LSB of 11.607 nA at tt, 11.581 nA at slow
and 11.653 nA at fast (schematic, ``signoff sim signoff/pitskim.toml dac --samples 0``). One
LSB moves the held output by about 14 mV.

.. list-table::
   :header-rows: 1

   * - Event
     - Action
   * - integ rises
     - the reset switch opens and the S/H tracks
   * - integ falls
     - the S/H opens at once and held is frozen
   * - next clk rise
     - the reset switch closes and the comparator strobes
   * - following clk rise
     - the logic clears the trial bit if held is above vref, and sets the next bit

.. figure:: calibration_tt.png

   The search for 80, 100 and 120 kOhm pixels at the typical corner (extracted core with the
   rest on its schematics, from ``signoff sim signoff/pitskim.toml column --corner tt`` of
   2026-12-20). Windows before the search
   integrate with the reset code 128 and may rail.

The code therefore changes only while the reset switch is closed, 2.5 us before the next
window. A search starts at the first decision slot after cal is seen high, which includes the
case where rst_n is released with cal already high. After eight decisions done rises and the
trim code is in use, so a calibration takes nine windows (216 us) from its start. The search
keeps the largest code whose held output is still below vref, so the calibrated result lies
up to one LSB under vref.

A search is abandoned, and the previous trim code returns, when cal falls before done, when
test mode is entered, or when no window ends for 64 clock cycles. The last case also sets
stalled until the next search starts. A search cut off by test mode starts again after test
falls if cal is still high. An open pixel ends at code 255 and a shorted one at code 0, both
with done high. The DAC's gate line charges from iref with a time constant of about 6 us (a scratch
transient of skim_dac on the schematic; no bench holds this figure), so allow 60 us after
power-up before the first decision window.

Production test mode
--------------------

With test high (taken while the reset is closed) the pixel switch opens, an on-chip 100 kOhm
res_high_po connects vg to vss, the fixed 1.5 uA source turns off, and the code follows
test_code. Its 5 uA cancels the blind pixel's, so the held output rises with code x LSB alone.
Use a 3 us integ window in test mode, so that code 255 stays inside the linear swing. The
held output is then about 0.5 V + code x 2.1 mV at the typical corner (test_mode bench,
schematic), and the DAC's linearity,
including the 127 to 128 carry, can be read without optics. The on-chip resistor follows its
corner, so code 0 holds at 0.43 V at the slow corner and 0.61 V at the fast one (test_mode
bench). Trim the blind pixel's supply to place code 0 near 0.5 V. The first window after test
falls is not used for a decision.

Electrical characteristics
--------------------------

All figures below come from the ``signoff run`` of signoff/pitskim.toml and signoff/core.toml
in CI's ``make test`` of 2026-12-20 on a clean clone. tt is 1.8 V and 27 C, slow is ss,
1.71 V and -40 C, and fast is ff, 1.89 V and 85 C. The Netlist column says what was
simulated. ctia_core and sample_hold are drawn, so every bench that holds them simulates their
extracted netlists (capacitance only), and the DAC, comparator, pixel switch and bias stay on
their schematics. The noise is an estimate from ``.noise`` weighted by the 20 us window,
because ngspice has no periodic noise analysis.

.. include:: characteristics.rst

.. figure:: dac_dnl_tt.png

   DNL of the skimming DAC over 30 mismatch samples at the typical corner (schematic, from
   ``signoff sim signoff/pitskim.toml dac --corner tt --samples 30``). The largest step error
   sits at the 127 to 128 carry.

Noise budget
------------

The table splits the held output's noise at the fast corner, for the 80 kOhm pixel at code
52, by block. Each device's ``.noise`` contribution is weighted by the 20 us window exactly as
the total is, so the powers add up to the total. The figures come from the noise bench in the
same CI run (extracted core, schematic rest), where the 80 and 120 kOhm pixels tie as the
worst case at 400.1 uV.

.. list-table::
   :header-rows: 1

   * - Block
     - Noise (uV rms)
     - Share of the power
   * - Op-amp (ctia_core)
     - 303.3
     - 57.5 %
   * - DAC fixed 1.5 uA source
     - 144.0
     - 12.9 %
   * - Pixel and blind pixel
     - 142.9
     - 12.8 %
   * - Column bias, with the DAC's bias sink
     - 103.9
     - 6.7 %
   * - kT/C of the reset and the S/H
     - 74.5
     - 3.5 %
   * - DAC cells
     - 72.5
     - 3.3 %
   * - iref diode and its source
     - 62.2
     - 2.4 %
   * - References, S/H switch, comparator and drivers
     - 38.0
     - 0.9 %
   * - Total
     - 400.1
     - 100 %

The dynamic range is 0.9 V over the total, 67.0 dB at the fast corner. Within the op-amp, the
degenerated NMOS load is no longer the main source after its redesign (see the design notes).

Layout
------

ctia_core (the op-amp, Cint and the reset switch) and sample_hold are drawn by layout/core.py
(``make layout``) and pass KLayout's and Magic's DRC and an LVS match with no waiver
(``signoff run signoff/core.toml``). Cint is a 6 x 6 array of 22.2 um MIM units whose inner
4 x 4 carry vg over out, in a ring of dummies tied to vss. The input pair sits in two
common-centroid rows, and the mirrors are interdigitated with dummies at the row ends. amp and
out are separate pins of ctia_core, joined by the ctia wrapper in the column.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um^2)
   * - ctia_core
     - 184.83 x 327.08
     - 60,453
   * - sample_hold
     - 57.93 x 45.90
     - 2,659

.. figure:: layout_ctia_core.png

   ctia_core, drawn by layout/core.py (picture by ``make layout-plots``). Cint's array is at the
   top, the PMOS rows below it, then the NMOS load and second stage, the degeneration
   resistors, and the Miller network with the reset switch at the bottom.

.. figure:: layout_sample_hold.png

   sample_hold, drawn by layout/core.py. The 1 pF hold capacitor is at the lower left, the NMOS
   devices are to its right, and the PMOS devices sit in their well above.
