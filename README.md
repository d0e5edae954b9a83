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
                       iref 1.5 uA = MSB, LSB 11.72 nA                              |
   clk rst_n cal integ test test_code --> search logic (sar_logic.sv) <-------------+
                                      --> ctia_rst sh_smp cmp_clk code done stalled
```

## Results

Every figure below comes from `signoff run signoff/pitskim.toml` of 2026-12-19 on the
schematic (no block is drawn yet), with the bench named. Corners are tt (1.8 V, 27 C), slow
(ss, 1.71 V, -40 C) and fast (ff, 1.89 V, 85 C). The noise figure is an estimate from `.noise`
weighted by the integration window, because ngspice has no periodic noise analysis.

| Figure | Limit | Result | Bench and runs |
|---|---|---|---|
| Calibrated error, 100 kOhm pixel, typical | +/-32 mV | -13.8 mV | column, tt |
| Calibrated error, 100 kOhm pixel, every corner | +/-32 mV | -13.8 to -11.3 mV | column, 3 corners |
| Calibrated error, 80, 100 and 120 kOhm pixels | +/-32 mV | -13.8 to -1.7 mV | column, 3 corners |
| Calibrated error, mismatch | +/-32 mV | -13.8 to -0.2 mV | column, tt, 10 samples x 3 pixels |
| CTIA INL, 0.5 to 1.4 V | 0.2 % (0.1 % stretch) | 0.0084 % | inl, 3 corners |
| Dynamic range | 63 dB | 64.3 dB (fast) to 67.3 dB | noise, 3 corners |
| CTIA phase margin | 55 deg | 64.0 deg (fast) | stability, 3 corners |
| DAC DNL | 0.75 LSB | 0.30 LSB | dac, tt, 30 samples |
| DAC reversals | 0 | 0 | dac, tt, 30 samples |
| Column power | 200 uW | 84.0 uW | column, tt |
| Model against transistors | 5 mV | not built yet | model |
| S/H on-resistance | 50 kOhm | 10.3 kOhm (slow) | sample_hold, 3 corners |
| Comparator offset sigma | 2.5 mV | 1.36 mV | comparator, tt, 10 samples |
| Test mode, held at code 255 (3 us window) | 1.4 V | 1.21 V (fast) | test_mode, 3 corners |

The calibrated error is negative by design: the search keeps the largest code whose held
output stays below vref, so the result lies up to one LSB (14.6 mV) under it.

## Operation

The ports, the timing, the search's behaviour with bad inputs, the production test mode and
the characteristics at each corner are in `doc/datasheet.rst`. In test mode, use a 3 us integ
window so that code 255 stays inside the linear swing. The plan's review and the cases it
found are in `doc/design_review.rst`, and the failures met during design in
`doc/design_notes.rst`.

## Using it

You need `signoff`, the project's sign-off command, installed on the machine. Its last line is
the verdict, and only SIGNOFF PASS is signed off. The project also needs ngspice 45 with
d_cosim, Icarus Verilog 13 and the sky130A kit. Set up with:

```
export PDK_ROOT=/path/to/pdks    # the folder that holds sky130A
make rtl                         # compiles the search logic for ngspice's d_cosim
```

Then `make column` runs the whole column at the typical corner and prints the calibrated
result, and `make test` runs the measurement tests and `signoff run` on every configuration in
`signoff/`. `.ci/run` does all of this from a clean clone. While the rows in
`signoff/pending` stand, the verdict is SIGNOFF OPEN, which is not a sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the column top `column.sp` |
| benches/ | ngspice decks and their measurement scripts |
| rtl/ | the search logic and its co-simulation wrapper |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurement scripts, and planted faults in `tests/faults/` |
| doc/ | design review and design notes |
