Pitskim datasheet
=================

Pitskim reads one column of an uncooled microbolometer array on SKY130 at 1.8 V and trims each
pixel's offset on chip. A CTIA integrates the difference between the pixel current and the
blind pixel's for 20 us on 16 pF, a transmission-gate sample-and-hold keeps the result, and an
8-bit skimming DAC adds a trim current at the CTIA's virtual ground. While the shutter is
closed, the comparator checks the held output against vref after each window, and the search
logic sets one DAC bit per window, MSB first.

The IP is delivered as one SPICE subcircuit a block with the analog column and the column top
(circuits/), the six drawn analog cells and column_analog with their LEF abstracts (layout/),
the search logic in SystemVerilog (rtl/) and a real-number model of the column for imager
simulations (model/).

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

Timing
------

The bench or the imager supplies clk and the integration windows. The search logic changes the
DAC code only while the CTIA's reset is closed.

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
     - the logic clears the trial bit if held is above vref, sets the next bit and the code
       moves, 2.5 us before the next window

.. list-table::
   :header-rows: 1

   * - Signal
     - Requirement
   * - clk
     - 1 MHz, with edges of 1.5 ns or faster on chip (the benches use 5 ns, see Search logic)
   * - integ
     - 20 us high and 4 us low while calibrating or reading, 3 us high in test mode, edges at
       least 100 ns from a clk rise (the benches place them midway between rises)
   * - cal, test, test_code
     - levels, synchronised inside (cal through two flip-flops), changed between clk rises
   * - rst_n
     - asserted asynchronously, released between clk rises
   * - power-up
     - 60 us from the supply and iref to the first decision window

The DAC's gate line charges from iref with a time constant of about 6 us (a scratch transient
of skim_dac on the schematic, which no bench repeats), which sets the 60 us power-up wait.

Operation
---------

The net current that leaves vg is integrated on Cint, so the held output is

   Vheld = vcm + (vg/(R + Ron) + code x LSB - (1.0 V - vg)/100 kOhm - 1.5 uA) x Tint/Cint

where R is the bolometer, Ron the pixel switch and LSB is close to iref/128 = 11.72 nA. With
1.5 uA into iref the dac bench measures an end-point LSB of 11.566 nA at tt, 11.532 nA at slow
and 11.616 nA at fast (extracted DAC, ``signoff sim signoff/pitskim.toml dac --samples 0`` of
2026-12-20). One LSB moves the held output by about 14 mV.

Calibration
~~~~~~~~~~~

Hold cal high while the shutter is closed. A search starts at the first decision slot after cal
is seen high, also when rst_n is released with cal already high, and its first window runs
with code 1000 0000 from its start. Each window decides one bit, MSB first. After eight
decisions done rises and the trim code is in use, so a calibration takes nine windows
(216 us) from its start, and the ninth window reads the pixel with its trim. The search keeps
the largest code whose held output is still at or below vref, so the calibrated result lies
up to one LSB under vref.

.. figure:: calibration_tt.png

   The search for 80, 100 and 120 kOhm pixels at the typical corner (extracted cells, from
   ``signoff sim signoff/pitskim.toml column --corner tt`` of 2026-12-21). Windows before the search integrate with the reset code 128 and may rail.

done is low from the moment a search is due (cal seen high) until the search ends, and it is
low in test mode. Read the code when done is high. Keep cal high for the whole search and
lower it before the next calibration, because a new search starts only after cal has been
seen low.

Abnormal inputs
~~~~~~~~~~~~~~~

Every abnormal sequence ends in a defined code with the flags below. The logic bench checks
each case against the model.

.. list-table::
   :header-rows: 1

   * - Case
     - Code
     - done
     - stalled
   * - cal falls before done
     - previous trim code, at the next slot
     - high if a trim code exists
     - unchanged
   * - test rises during a search
     - test_code, then the search starts again after test falls (the first window after
       test is not used) if cal is still high
     - low until that search ends
     - unchanged
   * - no window ends for 64 clock cycles (integ stuck low)
     - previous trim code
     - high if a trim code exists
     - high until the next search starts
   * - integ stuck high
     - the trial code stays until the reset closes, then the previous trim code
     - low until the reset closes
     - high until the next search starts
   * - open pixel
     - 255
     - high
     - low
   * - shorted pixel
     - 0
     - high
     - low

A code of 0 or 255 with done high therefore marks a pixel outside the trim range. After a
stall, the logic starts a new search only once cal has been seen low and high again, or after
rst_n. A missing iref or vcm has not been simulated.

Production test procedure
-------------------------

Test mode swaps the pixel for an on-chip 100 kOhm res_high_po from vg to vss, turns the fixed
1.5 uA source off and hands the DAC code to test_code. The resistor's 5 uA cancels the blind
pixel's, so the held output rises with code x LSB alone and the DAC can be read without optics.

1. Hold cal low. Raise test and set test_code between clk rises. Both are taken while the
   reset is closed, so they apply from the next window.
2. Run integ at 3 us high and 4 us low, so that code 255 stays inside the linear swing. Discard
   the first window after each change of test or test_code. After a step of many codes (from 0
   to 127, say), the DAC's current settles over more than one test window, because charge that
   couples onto its gate line when bits switch moves every bit's current for the line's time
   constant. After such a step, discard windows until held repeats to a small fraction of an
   LSB, or reach each code from a near one (128 from 127, or 127 from 128).
3. For each code, read held 0.5 us after integ falls. It is about 0.50 V + code x 1.96 mV
   at the typical corner (test_mode bench, extracted cells, in the CI run of commit eb6a49b
   named under Electrical characteristics).
4. Take the gain from codes 0 and 255 and the DNL from the steps, including the 127 to 128
   carry. The test_mode rows give the limits that the design meets. Their bench reads each
   code in the first window after it changes, in the order 0, 127, 128 and 255, so its
   test_mode_carry figures include the settling after the step from 0 to 127 and read the
   carry high.
5. Lower test. The first window after test falls is not used for a decision, and done stays
   low in test mode.

The on-chip resistor follows its corner (99.8 kOhm with its switch at tt, 108.7 at slow and
89.3 at fast, pixel_switch bench of signoff/core.toml), so code 0 holds at 0.439 V at the slow
corner and 0.613 V at the fast one, with 1.77 and 2.19 mV a code (the same test_mode runs). Trim the blind pixel's supply to place code 0 near
0.5 V.

Electrical characteristics
--------------------------

All figures below come from the ``signoff run`` of signoff/pitskim.toml and signoff/core.toml
in CI's ``make test`` of 2026-12-21 on a clean clone of commit eb6a49b. tt is 1.8 V and 27 C,
slow is ss, 1.71 V and -40 C, and fast is ff, 1.89 V and 85 C. The Netlist column says what was
simulated. Every analog cell is drawn, so every bench simulates the extracted netlists of the
cells that it holds (capacitance only, the DAC's merged a device a bit level). column_idle
simulates the whole column's merged extraction, the logic's kit cells included. The kit buffers that
stand for the logic's drivers, and the clock buffers of the block benches, are simulated from
the kit's SPICE netlists. The model rows compare the real-number model with that column, the
logic rows run the RTL with the model in Icarus, and the flow rows time the routed search logic
at the kit's slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty. The noise is an
estimate from ``.noise`` weighted by the 20 us window, because ngspice has no periodic noise
analysis.

.. include:: characteristics.rst

.. figure:: dac_dnl_tt.png

   DNL of the skimming DAC over 30 mismatch samples at the typical corner (extracted DAC, from
   ``signoff sim signoff/pitskim.toml dac --corner tt --samples 30`` of 2026-12-21). The
   largest step errors sit at the 63 to 64, 127 to 128 and 191 to 192 carries.

.. figure:: inl_residual_tt.png

   The CTIA's output ramp at one pixel current (100 kOhm, code 205) less its least-squares line
   against time over 0.5 to 1.4 V, in % of the 0.9 V swing, at the typical corner (extracted
   cells, from ``signoff sim signoff/pitskim.toml inl --corner tt --samples 0`` of 2026-12-21).
   The largest residual, 0.0196 % at the start of the ramp, is the INL that the inl bench
   reports at tt. It comes from the op-amp still settling about 0.5 us after the reset opens.
   The held output against the pixel's conductance, as in use, bends more: vg moves away from
   vcm in proportion to the integration slope, so the pixel's and the blind pixel's currents
   follow the signal, which a ramp at one current sees only as an offset. In scratch runs on
   the extracted cells, which no bench repeats, that curve stayed within the specification's
   0.2 % at tt, slow, fast and slow devices at 85 C, and missed the 0.1 % stretch at tt and at
   slow devices at 85 C.

.. figure:: loop_gain_tt.png

   The CTIA's loop gain by double injection, integrating with out at 0.5 V and at 1.4 V and
   in reset, at the typical corner (extracted cells, from ``signoff sim
   signoff/pitskim.toml stability --corner tt --samples 0`` of 2026-12-21). The dots mark the
   unity-gain points at 2.14, 2.05 and 2.68 MHz, and the bars the phase margins of 81.2, 81.5
   and 74.2 degrees. While integrating, the loop gain also rises through unity near 10 Hz,
   where the pixel and blind pixel at vg still outweigh Cint, so the margin is read at the last
   crossing.

Noise budget
------------

The table splits the held output's noise at the fast corner, for the 80 kOhm pixel at its
ideal code, by block. Each device's ``.noise`` contribution is weighted by the 20 us window
exactly as the total is, so the powers add up to the total. The figures come from the noise
bench at the fast corner (extracted cells, in the CI run named under Electrical
characteristics), where the 80 kOhm pixel is the worst case at 390.1 uV, against 382.7 and
388.3 uV for 100 and 120 kOhm.

.. list-table::
   :header-rows: 1

   * - Block
     - Noise (uV rms)
     - Share of the power
   * - Op-amp (ctia_core)
     - 295.7
     - 57.5 %
   * - Pixel and blind pixel
     - 141.4
     - 13.1 %
   * - DAC fixed 1.5 uA source
     - 140.6
     - 13.0 %
   * - Column bias, with the DAC's bias sink
     - 98.4
     - 6.4 %
   * - kT/C of the reset and the S/H
     - 74.5
     - 3.7 %
   * - DAC cells
     - 68.2
     - 3.1 %
   * - iref diode and its source
     - 60.0
     - 2.4 %
   * - References, S/H switch, comparator and drivers
     - 38.0
     - 1.0 %
   * - Total
     - 390.1
     - 100 %

The dynamic range is 0.9 V over the total, 67.3 dB at the fast corner. Within the op-amp, the
degenerated NMOS load is no longer the main source after its redesign (see the design notes).

.. figure:: noise_fast.png

   The held output's noise for the 80 kOhm pixel at the fast corner (extracted cells, from
   ``signoff sim signoff/pitskim.toml noise --corner fast --samples 0`` of 2026-12-21, which gave
   the figures of the table above). On the left is the
   ``.noise`` output density weighted by the 20 us window, with the rms accumulated up to each
   frequency (382.9 uV for the window alone). On the right is the budget by block, including
   the hold capacitor's kT/C.

Real-number model
-----------------

model/pitskim_column.sv is a SystemVerilog real-number model of the column for an imager's
simulation. It contains the search logic of rtl/sar_logic.sv and, in
model/pitskim_column_analog.sv, the column's equations: the pixel current vg/(R + Ron), the
blind pixel's (1.0 V - vg)/100 kOhm, the fixed source, the eight bit currents, integration on
the effective Cint over the window, the reset step, the S/H pedestal and the comparator's
offset. The analog pins are real ports: vcm and vref in volts, and r_pixel, the bolometer in
ohms (1e12 or more is an open pixel, 0 a short). held is exact at the hold, and out is updated
only at input events.

Instantiate one model a column and give it the parameters of a corner:

.. code-block:: systemverilog

   for (genvar column = 0; column < COLUMNS; column++) begin : columns
       pitskim_column #(
   `include "column_params_tt.svh"
       ) readout (
           .clk(clk), .rst_n(rst_n), .cal(shutter_closed), .integ(integ), .test(1'b0),
           .test_code(8'h00), .vcm(0.5), .vref(0.95), .r_pixel(bolometer_ohms[column]),
           .held(held[column]), .code(trim[column]), .done(done[column]),
           .stalled(stalled[column]));
   end

and compile it with ``iverilog -g2012 -I model rtl/sar_logic.sv
model/pitskim_column_analog.sv model/pitskim_column.sv`` and your own files. Without the
include, the model takes the design's nominal values.

The parameter files model/column_params_tt.svh, _slow.svh and _fast.svh are written by
benches/model.py from block simulations at each corner (``make model-sweeps`` of 2026-12-20,
every analog cell extracted). The DAC and pixel switch are read at DC. An integration of
the analog column at two trial codes either side of the 100 kOhm pixel's ideal code gives vg's
offset, the effective Cint (which carries the op-amp's tracking error and the wiring at vg),
the reset step and the pedestal line, and the comparator bench gives the comparator's offset.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - tt
     - slow
     - fast
   * - VG_OFFSET
     - vg minus vcm in reset (uV)
     - -44.8
     - -35.0
     - -54.4
   * - RON_PIXEL
     - pixel switch (Ohm)
     - 322
     - 382
     - 288
   * - R_TEST
     - test resistor and its switch (kOhm)
     - 100.3
     - 109.1
     - 89.8
   * - I_FIX
     - fixed source (uA)
     - 1.5009
     - 1.4969
     - 1.5043
   * - I_BIT0
     - bit 0 (nA)
     - 11.630
     - 11.675
     - 11.621
   * - I_BIT7
     - bit 7 (nA)
     - 1486.0
     - 1491.8
     - 1484.6
   * - CINT
     - effective Cint (pF)
     - 17.437
     - 19.349
     - 15.548
   * - RESET_STEP
     - out minus vg as the reset opens (mV)
     - 0.268
     - 0.251
     - 0.209
   * - PEDESTAL
     - held minus out at vref (mV)
     - -0.084
     - -0.134
     - -0.017
   * - CMP_OFFSET
     - comparator trip minus vref (mV)
     - 0.024
     - 0.015
     - 0.054

The model bench (row model) runs the transistor column's search for the 100 kOhm pixel at tt,
holds the model at the transistors' final code, and prints the difference of the held outputs.
The characteristics table gives it. The model_sweep bench (row model_calibration) calibrates
401 pixels from 80 to 120 kOhm, 100 Ohm apart, on the model at every corner in CI.
``make model-sweeps`` repeats that sweep at each corner and for ten mismatch samples of the
block runs at tt, outside CI. Every run of 2026-12-20 met the +/-32 mV limit, and none missed:

.. include:: model_sweeps.rst

.. figure:: model_sweep.png

   Calibrated error of the model over 401 pixels at each corner and for ten mismatch samples
   at tt (``make model-sweeps`` of 2026-12-20, parameters from block runs with every analog cell
   extracted). Each
   arc is one trim code, which holds the output up to one LSB under vref.

Search logic
------------

rtl/sar_logic.sv holds the search: the trial and trim registers, the bit index, a two-stage
synchroniser on cal, the watchdog and the test-mode multiplexer. Its self-checking testbench
(tb/logic_tb.sv, bench logic) runs it with the model in Icarus through the cases below, and
checks each final code against the model's ideal code (the largest code whose held output is
at or below vref plus the comparator's offset), the done and stalled flags, that the code
never moves inside an open window and that done never pulses for less than a clock.
tb/reset_tb.sv asserts rst_n at time 0 and in mid-search, with the other inputs unknown or
toggling, and counts unknown outputs.

.. list-table::
   :header-rows: 1

   * - Case
     - Sequence
   * - normal_search
     - 80, 100 and 120 kOhm pixels
   * - cal_mid_window
     - cal rises 12.25 and 19.75 us into a window
   * - restart_mid_trial
     - cal falls and rises again inside a trial window
   * - reset_with_cal_high
     - rst_n released with cal already high
   * - test_mid_search
     - test high for four windows in mid-search, then a new search
   * - stalled_integ_low, stalled_integ_high
     - integ stops low or high after the third trial
   * - open_pixel, shorted_pixel
     - 1e12 Ohm and 0 Ohm

rtl/column_logic.sv holds sar_logic and its drivers as named kit cells: a buf_2 on each switch
line, a buf_2 (d) and an inv_2 (db) for every code bit to the DAC, and a buf_2 on done, stalled
and each code bit to the tester, the same cells that circuits/column.sp simulates. flow/run.sh
routes it with the kit's OpenROAD flow on sky130hd into a die of the column's width, 21.85 x
136.00 um (``make layout``), with the clock at 1 MHz and the port budgets of the column's timing
in flow/constraint.sdc. The drivers are kept as they are and no port gets a buffer of its own.
flow/time.sh, the flow bench, times that routed result with a 5 % derate at the kit's slow and
fast Liberty, and the characteristics table gives its violations and slack. The SDC loads each
lane output with its track and gates (0.6 pF on d and db, 0.3 pF on the switch lines), which
exceeds the drivers' transition limit, and gives every input the bench's 5 ns edges. The flow
rows do not count transition, so drive the logic's inputs with edges of 1.5 ns or faster on
chip.

Layout
------

The column is drawn 34 um wide, two pitches of a 17 um array read out at both ends, so that
it tiles under the array. The six analog cells are drawn by the klayout.db scripts in layout/
(``make layout``), which also abuts them into column_analog and puts the routed search logic
under it. The result is pitskim_column, the whole column as one cell, 34.00 x 2155.44 um. Each
analog cell and pitskim_column pass KLayout's and Magic's DRC and an LVS match with no waiver
(``signoff run signoff/core.toml``). pitskim_column's schematic is column_analog with the flow's
final netlist of kit cells, so its LVS shows that the logic's supplies reach the column's rails
and that every code line meets its own lane track. doc/floorplan.rst gives the order of the
blocks, the supply rails, the pin plan and where each port enters.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Contents
   * - skim_dac
     - 34.00 x 1080.55
     - eight tiles of 0.42/19 um gates in six 19 um poly levels and a ninth of three, each
       level's gates strapped in parallel, the bits in common centroid with dummies at the ends of every tile, and
       the three 63-copy sinks among them; the steering switches, their cascodes, the fixed
       source and its two 500 um resistors at the lower end, nearest vg
   * - pixel_switch
     - 34.00 x 16.60
     - the 100 kOhm test resistor in 13 folded segments, the pixel switch on vg and the test
       switch at its foot
   * - ctia_core
     - 34.00 x 699.92
     - Cint as eight 2 pF plates in the top 395 um, with the lane of through nets beside them;
       the common-centroid input pair, the NMOS load and second stage, and the interdigitated
       PMOS mirrors under the 4.26 pF Miller capacitor
   * - sample_hold
     - 34.00 x 40.50
     - the 1 pF hold capacitor below one NMOS and one PMOS row
   * - comparator
     - 34.00 x 83.50
     - the preamplifier pair in common centroid at the bottom, the StrongARM pair, latch and
       SR latch mirror-symmetric above it, and the matched load resistors under both 100 fF
       caps at the top
   * - column_bias
     - 34.00 x 85.83
     - the PMOS mirror's units interleaved in five rows of two, and the NMOS mirror's nine units
       in one column with the diode in the middle
   * - column_analog
     - 34.00 x 2006.90
     - the six cells abutted in column order, skim_dac at the array edge
   * - pitskim_column
     - 34.00 x 2155.44
     - column_analog, a 12.30 um band of jogs under it, and the routed logic in a 21.85 x
       136.00 um die at the bottom, beside the tracks that take iref, vcm, held and vref past it

Every bench that holds a drawn cell simulates its extraction (capacitance only). The DAC's
extraction is merged by layout/dac_netlist.py: Magic extracts every gate, and the parallel
gates of one level become one device with m = mult = 2^k, as in the schematic, so that the
kit's mismatch still sees 2^k units. signoff checks the merged netlist against the schematic
and against Magic's capacitance. pitskim_column's own row simulates layout/column_netlist.py's
merge of Magic's flat extraction of the whole column, in which the DAC's gates merge the same
way, and signoff checks that netlist as well.

The logic's die sits at x = 2.30 to 24.15 um. Its rows' met1 rails run out of the die on both
sides to the column's met3 rails, with a via stack under each rail, and the vss rows also tie
the shield tracks beside the die. The logic's pins lie on the flow's 0.46 um met2 grid, at the
places in doc/pins.rst. In the band above the die, the code lines, fix_sw, pix_sw and test_sw
climb from their pins in a staircase of met1 jogs, the rightmost pin lowest, so that no two
cross, and meet their lane tracks. rst, smp, cmp_clk and cmp_out take one short jog each to
their pins on column_analog's bottom edge. vcm, held and vref leave that edge on met4 for their
tracks beside the die, held above a vss strip on met3 that screens it from the jogs below.

Every lane and switch net (d0 to d7, db0 to db7, fix_sw, pix_sw, test_sw, rst, smp and cmp_clk)
has the kit's antenna diode (sky130_fd_pr__diode_pw2nd_05v5, 0.4347 um^2, as in the cell
sky130_fd_sc_hd__diode_2) beside the gates that it drives, in the layout and in the schematic,
so that the benches see its capacitance and leakage. signoff runs no antenna rules.
``make antenna`` runs Magic's antennacheck on column_analog, whose lane nets reach no driver
and had 20 violations before the diodes, and on pitskim_column, and fails on any violation. Magic's
rules count any diffusion on a net as a full discharge path, so neither run checks the kit's
diffusion-limited ratio (about 2,770 on met2 with one diode, from the sky130_fd_sc_hd tech LEF's
table) against the code lines' ratio of about 2,700 to 2,900 (Magic's 2,690 on column_analog
before the diodes, and 2,890 to 2,910 for lanes of 1 mm in a scratch run), and signoff/pending
keeps that open.

Nothing runs under or over Cint's plates, and the through nets take the lane beside them
with a vss track on the plates' side, so the extraction of ctia_core carries their
capacitance. amp and out are separate pins of ctia_core, joined in sample_hold in the column
and by the ctia wrapper in the block benches.

.. figure:: layout_column.png

   pitskim_column from the array edge, cut into 300 um pieces set side by side (picture by
   ``make layout-plots``): skim_dac in the first pieces, then the pixel switch, ctia_core with
   Cint's plates first, sample_hold, the comparator, column_bias and the routed logic at the
   end. The lane of through nets is the band of tracks on the right of every cell below the
   DAC's switches.

.. figure:: layout_logic.png

   The lowest 160 um of pitskim_column: the routed logic in its die, the band of jogs above
   it, and the foot of column_bias at the top. The tracks on the right take iref, vcm, held
   and vref past the logic between vss tracks.

.. figure:: layout_skim_dac_switches.png

   The lowest 60 um of skim_dac: the code lines entering at the bottom edge and ending in
   the steering switches, the row of cascodes above them, the fixed source's two PMOS
   devices, and the segmented resistors at the top.

.. figure:: layout_pixel_switch.png

   pixel_switch, with the test resistor's segments below the two switches, and vg straight
   through at x = 8 um.

.. figure:: layout_ctia_core_amplifier.png

   The lowest 120 um of ctia_core: the NMOS load and second stage under the Miller
   capacitor's plate, the res_high_po resistors on the left, and the PMOS devices from
   86 um up. The pins are on the bottom edge.

.. figure:: layout_sample_hold.png

   sample_hold, with the hold capacitor below its two rows of switches and dummies.

.. figure:: layout_comparator.png

   The comparator: the preamplifier pair at the bottom, the StrongARM and latch rows above
   it, and the load resistors under the two caps at the top.

.. figure:: layout_column_bias.png

   column_bias: the PMOS mirror's rows and the NMOS mirror's column.

Integration
-----------

An imager places pitskim_column, the whole column with its logic, from its LEF abstract
build/lef/pitskim_column.lef, which Magic writes from the GDS in ``make layout``. The abstract
gives the cell's size (34.00 x 2155.44 um), each port as a pin on its own metal with its net's
name, and all other metal as obstruction, and signoff checks it against the layout. Every
drawn analog cell has its own LEF beside it. For schematics, circuits/pitskim_column.sym is an
xschem symbol whose pins are the column's ports in the order of the subcircuit: the drawn
column's LVS schematic (pitskim_column) and the simulation view of circuits/column.sp
(column, with the logic as a d_cosim instance) have the same ports, so either can sit behind
it.

Place one column under every two pixel columns of a 17 um array read out at both ends, with
its top edge towards the array, and abut neighbouring columns at x = 0 and 34 um. The rails
are symmetric about the column's centre line and run its whole height, so a column may also
be mirrored, and the vss rails of neighbours meet on their common edge. Connect vdd and vss to
the met3 rails along both long edges, and the ports as follows. Every port but pix, blind and
the rails is on the bottom edge, the end away from the array.

.. list-table::
   :header-rows: 1

   * - Port
     - Pin
     - Connection
   * - vdd, vss
     - met3 rails at x = 0 to 2 and 32 to 34 um, the whole height
     - the imager's supply, from above or at the column's ends
   * - pix
     - met2, top edge, x = 10.00 um
     - the array's column line
   * - blind
     - met2 on vg, x = 8.00 um, 1,074.89 um above the bottom edge
     - the blind pixel's line. This pin lies inside the cell and the abstract obstructs the
       metal above it, so join it in the layout (a wrapper cell over the column), not with a
       router
   * - iref, vcm, held, vref
     - met2, bottom edge, x = 24.84, 26.25, 27.30 (0.40 um wide) and 28.40 um
     - the shared references, each column's iref from its own source, and held to the
       imager's readout (0.1 pF at most)
   * - clk, rst_n, cal, integ, test, tc7 to tc0
     - met2, bottom edge, on the logic's 0.92 um pitch
     - the imager's timing and test code
   * - code7 to code0, done, stalled
     - met2, bottom edge
     - the tester's outputs, each from a buf_2

doc/pins.rst lists the x of every pin. The bottom edge's pins are 0.14 um met2 tracks (held
0.40 um) between vss tracks, so tap them with tracks of the same width, and keep the logic's
lines off iref, vcm, vref and held with a vss track between them, as the column does inside.

Area
----

At 34 um the column's height is the figure to minimise. The table takes every analog block
from the bounding box of its layout, and the logic and the band of jogs above it from
pitskim_column (``make area`` after ``make layout``). It checks that column_analog is as tall
as its six cells and that the blocks add up to pitskim_column. The logic's area counts the kit
cells of the routed netlist, taps and fillers left out.

.. include:: area.rst

The whole column is 2.16 mm tall as drawn, over the 1.5 mm goal. The DAC and ctia_core set
it. Placing the DAC under Cint, below a vss plane on metal2, would save about 0.4 mm at the
cost of 2.7 degrees of phase margin, as described in doc/floorplan.rst.
