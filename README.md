# Pitskim

Pitskim is a self-calibrating column readout IP for an uncooled microbolometer array on SKY130
at 1.8 V. A CTIA integrates the difference between the pixel current and a blind pixel's for
20 us, a transmission-gate sample-and-hold keeps the result, and an 8-bit skimming DAC injects
a trim current into the CTIA's virtual ground. While the shutter is closed, a preamplifier and
StrongARM comparator compare the held output with 0.95 V after each integration, and the search
logic sets the DAC one bit per integration, MSB first. The code that remains trims that pixel's
offset for normal reading.

```
          blind pixel 100k from 1.0 V                     vref 0.95 V
                  |                                          |
                  |      +-- Cint 16 pF --+                  |
                  |      +---- reset -----+            +-------------+
 pix --[pixel ]---+--vg--[-  CTIA          ]--out--[S/H]--held--| preamp +  |--cmp--+
 2 pF  [switch]   |  vcm-[+  two-stage     ]         1 pF       | StrongARM |       |
   100k res_high_po (test mode)                                 +-----------+       |
                  +<-- skimming DAC: +1.5 uA PMOS, 0..3 uA NMOS sink <-- code[7:0]  |
                       iref 1.5 uA = MSB, LSB 11.6 nA                               |
   clk rst_n cal integ test test_code --> search logic (sar_logic.sv) <-------------+
                                      --> ctia_rst sh_smp cmp_clk code done stalled
```

## Results

Every figure below comes from `signoff run` on signoff/pitskim.toml and signoff/core.toml in
CI's `make test` of 2026-12-21 on a clean clone of commit eb6a49b, with the bench named. Both
configurations ended SIGNOFF PASS, and all seven planted faults were caught. Corners are tt
(1.8 V, 27 C), slow (ss, 1.71 V, -40 C) and fast (ff, 1.89 V, 85 C). Every analog cell is
drawn, so every bench simulates the extracted netlists of the cells that it holds (the DAC's
merged a device a bit level), "extracted cells" below. The kit buffers that stand for the
logic's drivers, and the clock buffers of the block benches, are simulated from the kit's SPICE
netlists, so signoff reports those rows as met on the schematic. The noise figure is an
estimate from `.noise` weighted by the integration window, because ngspice has no periodic
noise analysis.

| Row | Limit | Result | Source | Bench and runs |
|---|---|---|---|---|
| function_tt: calibrated error, 100 kOhm, typical | +/-32 mV | -7.65 mV | extracted cells | column, tt |
| function: calibrated error, 100 kOhm | +/-32 mV | -7.65 to -4.04 mV | extracted cells | column, 3 corners |
| calibration: 80, 100 and 120 kOhm | +/-32 mV | -9.45 to -0.31 mV | extracted cells | column, 3 corners x 3 pixels |
| calibration_mismatch | +/-32 mV | -13.47 to +1.28 mV | extracted cells | column, tt, 10 samples x 3 pixels |
| inl: CTIA INL, 0.5 to 1.4 V, output ramp at one pixel current | 0.2 % | 0.0214 % (fast) | extracted cells | inl, 3 corners |
| inl_stretch (gates nothing) | 0.1 % | 0.0214 % on the ramp at one pixel current; held against the pixel's conductance misses it at tt (see below) | extracted cells | inl, 3 corners |
| core_inl: drawn core alone, output ramp at one pixel current | 0.2 % | 0.0230 % (fast) | extracted | core (signoff/core.toml), 3 corners |
| DRC, LVS and LEF of the six analog cells and pitskim_column | clean, match | clean, match, no waiver | layout | signoff/core.toml |
| dynamic_range | 63 dB | 67.26 dB (fast) to 70.32 dB | extracted cells | noise, 3 corners |
| phase_margin | 55 deg | 67.36 deg (fast) to 74.17 deg | extracted cells | stability, 3 corners |
| dac_dnl | 0.75 LSB | 0.221 LSB | extracted DAC | dac, tt, 30 samples |
| dac_monotonic | 0 | 0 | extracted DAC | dac, tt, 30 samples |
| power | 200 uW | 81.1 uW | extracted cells | column, tt |
| model: model minus transistors | +/-5 mV | -0.27 mV | model against extracted cells | model, tt |
| logic_bench: failed checks | 0 | 0 | RTL and model in Icarus | logic |
| logic_reset: unknown outputs | 0 | 0 | RTL and model in Icarus | logic |
| flow_violations | 0 | 0 | logic and drivers routed at pitch | flow |
| flow_slack_slow | >= 0 ns | 0.713 ns | logic and drivers routed at pitch | flow, ss 1.60 V 100 C Liberty |
| flow_slack_fast | >= 0 ns | 0.213 ns | logic and drivers routed at pitch | flow, ff 1.95 V -40 C Liberty |
| phase_margin_budget | 60 deg | 67.36 deg (fast) | extracted cells | stability, 3 corners |
| phase_margin_mismatch | 55 deg | 67.02 deg | extracted cells | stability, fast, 6 samples |
| skim_dac_dnl: drawn DAC alone | 0.75 LSB | 0.221 LSB | extracted | dac (signoff/core.toml), tt, 30 samples |
| comparator_drawn_offset: drawn comparator alone (sigma) | 2.5 mV | 1.36 mV | extracted | comparator (signoff/core.toml), tt, 10 samples |
| pixel_switch_ron: drawn pixel switch alone | 1 kOhm | 406 Ohm (slow) | extracted | pixel_switch (signoff/core.toml), 3 corners |
| pixel_switch_test_resistor: test path | 80 to 120 kOhm | 89.3 (fast) to 108.7 kOhm | extracted | pixel_switch (signoff/core.toml), 3 corners |
| column_bias_comparator: drawn bias alone | 1.35 to 1.65 uA | 1.508 to 1.525 uA | extracted | column_bias (signoff/core.toml), 3 corners |
| column_bias_ctia: drawn bias alone | 1.35 to 1.65 uA | 1.536 to 1.568 uA | extracted | column_bias (signoff/core.toml), 3 corners |
| column_idle: drawn whole column, logic in reset | 30 to 57 uA | 43.1 to 44.8 uA | extracted pitskim_column, merged | column_idle (signoff/core.toml), 3 corners |
| antenna check of column_analog and pitskim_column (project's own, Magic) | 0 | 0 violations | layout | make antenna |
| model_calibration: 401 pixels, 80 to 120 kOhm | +/-32 mV | -14.74 mV (fast) to -12.09 mV | model from block runs with the cells extracted | model_sweep, 3 corners |
| sample_hold_ron | 50 kOhm | 17.09 kOhm (slow) | extracted S/H | sample_hold, 3 corners |
| sample_hold_pedestal | 2 mV | 0.34 mV (fast) | extracted S/H | sample_hold, 3 corners |
| sample_hold_pedestal_temp | 2 mV | 0.34 mV (fast, 85 C) | extracted S/H | sample_hold, 3 corners x 2 temperatures |
| sample_hold_droop | 0.5 mV | 0.250 mV (fast) | extracted S/H | sample_hold, 3 corners |
| comparator_trip | +/-2.5 mV | -0.044 to 0.200 mV | extracted | comparator, 3 corners |
| comparator_offset (sigma) | 2.5 mV | 1.36 mV | extracted | comparator, tt, 10 samples |
| comparator_decide | 100 ns | 3.33 ns (slow) | extracted | comparator, 3 corners |
| comparator_railed | 0 | 0 | extracted | comparator, 3 corners |
| comparator_current | 11 uA | 6.20 uA (fast) | extracted | comparator, 3 corners |
| dac_unit_sigma | 0.01 LSB | 0.0069 LSB | extracted DAC | dac, tt, 30 samples |
| test_mode_top: held at code 255, 3 us window | 1.4 V | 1.17 V (fast) | extracted cells | test_mode, 3 corners |
| test_mode_carry: code 127 to 128, first window after each change | 0.25 to 1.75 LSB | 1.32 to 1.48 LSB, with the DAC's settling (see below) | extracted cells | test_mode, 3 corners |
| test_mode_readback | 0 | 0 | extracted cells | test_mode, 3 corners |

The first nineteen lines are the specification's rows and checks, locked in
signoff/pitskim.limits.toml and signoff/core.limits.toml, and the rest are the project's own.
The calibrated error is mostly negative by design: the search keeps the largest code whose held
output stays at or below vref, so the result lies up to one LSB (14.6 mV) under it, and the
comparator's offset can move it a little above. Every bench but the logic and flow also met its rows at
four crossed corners (slow devices at 85 C, fast ones at -40 C, and the passives against the
transistors) in a scratch run of `make crossed` on the drawn analog column before the antenna
diodes, and the test-mode bench met its rows there again with them, recorded in
`doc/design_notes.rst`. `make model-sweeps` of 2026-12-20 on the column before the diodes also
met the model_calibration limit for ten mismatch samples at tt (worst -16.4 mV).

The inl and core_inl benches ramp the output at one pixel current (100 kOhm with code 205, and
85 kOhm with no DAC) and fit out against time. In use, held follows the pixel's conductance, and
that curve bends more. The op-amp's first stage carries the Miller capacitor's current, so vg
moves away from vcm in proportion to the integration slope, and the pixel's current vg/R and
the blind pixel's (1.0 V - vg)/100 kOhm follow the signal. A ramp at one current sees that shift
only as an offset. Scratch runs on the extracted cells, with pixels stepped to take held from
about 0.5 V to beyond 1.4 V at code 128 and a line fitted to held against the pixel's conductance,
stayed within the specification's 0.2 % at tt, slow, fast and slow devices at 85 C, and missed
the 0.1 % stretch at tt and at slow devices at 85 C. No bench in CI repeats them.

The test_mode bench holds the codes 0, 127, 128 and 255 in that order, each for one 3 us window,
and reads the first window after each change, the window that the production test procedure
discards. Its test_mode_carry figures therefore include the DAC's settling after the step of
many codes from 0 to 127, which reads the carry high: charge that couples onto the DAC's gate
line when bits switch moves every bit's current for the line's time constant, longer than one
window. The datasheet's production test procedure says how to read the DAC's own step.

## Layout

The column is drawn 34 um wide, so that it tiles under a 17 um array read out at both ends.
`make layout` draws the six analog cells and abuts them into column_analog, routes the search
logic and its drivers into a 21.85 x 136.00 um die with the OpenROAD flow, and joins the two
into pitskim_column, the whole column as one cell: **34.00 x 2155.44 um**, 2.16 mm tall, over
the 1.5 mm goal. Magic writes a LEF abstract of every cell. Each analog cell and pitskim_column
pass DRC in both decks, LVS and the LEF check in `signoff run signoff/core.toml`, and
pitskim_column's LVS against column_analog and the flow's netlist proves that the logic's
supplies reach the rails and each code line its own lane track. Every lane and switch net has
the kit's antenna diode at its gate end. `doc/floorplan.rst` gives the order of the blocks,
the rails, the pin plan and where each port enters, and the datasheet's integration section
says how to place the column from its LEF and the xschem symbol `circuits/pitskim_column.sym`.

| Cell | Size (um) |
|---|---|
| skim_dac | 34.00 x 1080.55 |
| pixel_switch | 34.00 x 16.60 |
| ctia_core | 34.00 x 699.92 |
| sample_hold | 34.00 x 40.50 |
| comparator | 34.00 x 83.50 |
| column_bias | 34.00 x 85.83 |
| column_analog (the six abutted) | 34.00 x 2006.90 |
| band of jogs to the lane | 34.00 x 12.30 |
| search logic and drivers, routed | 34.00 x 136.24 (die 21.85 x 136.00) |
| pitskim_column | 34.00 x 2155.44 |

![The drawn column, 2155.44 um tall, in 300 um pieces from the array edge to the logic](doc/layout_column.png)

## Operation

The ports, the timing, the search's behaviour with abnormal inputs, the production test
procedure, the real-number model and the characteristics at each corner are in
`doc/datasheet.rst`. In test mode, use a 3 us integ window so that code 255 stays inside the
linear swing. The plan's review and the cases it found are in `doc/design_review.rst`, and the
failures met during design in `doc/design_notes.rst`.

## Using it

You need `signoff`, the project's sign-off command, installed on the machine. Its last line is
the verdict, and only SIGNOFF PASS is signed off. The project also needs ngspice 45 with
d_cosim, Icarus Verilog 13, KLayout with its Python module, Magic, Netgen, OpenROAD with
OpenROAD-flow-scripts (`FLOW_HOME`), Yosys and the sky130A kit. Set up with:

```
export PDK_ROOT=/path/to/pdks    # the folder that holds sky130A
make rtl                         # compiles the search logic for ngspice's d_cosim
make layout                      # routes the logic, draws the cells and pitskim_column, merges the extractions, writes the LEFs
```

`make layout` runs the OpenROAD flow for the logic (about 2.5 minutes), `$PYTHON_EXE` (or
python3), which must import `klayout.db`, and Magic for the merged extractions and the LEF
abstracts in build/lef. xschem is needed for the symbol's test.

| Command | What it does |
|---|---|
| `make column` | the whole column at the typical corner, with the calibrated result |
| `make test` | the measurement tests, Magic's antenna check (`make antenna`), then `signoff run` on signoff/core.toml (DRC, LVS and LEF of every drawn cell and pitskim_column, and each one's own row) and signoff/pitskim.toml (every row of the column) |
| `make flow` | routes the search logic and its drivers at pitch with the OpenROAD flow; the flow bench times the result |
| `make model-sweeps` | the model's calibration of 401 pixels at every corner and for ten mismatch samples, its plot and table, and the parameter files in model/ |
| `make crossed` | every bench that simulates a corner once at four crossed corners, outside sign-off |
| `make plots`, `make layout-plots`, `make area`, `make characteristics` | the datasheet's plots (they need matplotlib), layout pictures, floorplan and pin tables, and characteristics table |

`.ci/run` builds everything from a clean clone, the logic's route included, and runs
`make test`, in 24 to 30 minutes on 8 cores with an empty HOME (24 min 10 s for commit eb6a49b,
29 min 38 s for 338873f and 27 min 46 s for 0022444, which draws the layout once instead of
twice). Nearly all of the spread is in the runs of signoff/pitskim.toml, and its column bench
takes about 70 % of their simulation time (CI run of 0022444). Both configurations end SIGNOFF PASS. signoff/pending lists what is not met or not
checked: two checks that signoff does not make (antenna rules, and a diode's perimeter in LVS),
each with the project's own check that stands in, and the whole column's idle row, which takes
about 280 s of CPU a corner against a one-minute aim.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, the analog column `column_analog.sp`, the column top `column.sp`, the drawn column's top `pitskim_column.sp` and its xschem symbol |
| layout/ | the pin plan, the klayout.db scripts that draw the six analog cells, abut them into column_analog and join the routed logic under it, the merged extractions, the antenna check, the LEF writer and the pictures' script |
| benches/ | ngspice decks and their measurement scripts, and the model bench |
| rtl/ | the search logic, its co-simulation wrapper and the column's logic top with its drivers |
| model/ | the real-number model of the column and its parameters at each corner |
| tb/ | the search logic's testbench and reset test, and the model's testbenches |
| flow/ | the OpenROAD flow scripts, configuration, power grid and constraints for the column's logic |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | tests of the measurement scripts, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| doc/ | datasheet, floorplan, design review, design notes, plots and their scripts |
