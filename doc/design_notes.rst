Design notes
============

Each entry is a failure met while designing a block, with its cause and the fix now in the
design. Every figure comes from a schematic simulation. Where a bench is named, it is that
bench of signoff/pitskim.toml; figures without one come from scratch runs of the block outside
the repository, which no bench repeats.

CTIA
----

Gain 71 dB with a 40/2 pair
   With 40/2 um input devices and L = 2 loads, the pair had only 0.27 V of drain-source
   voltage and the op-amp gave 71 dB. The pair is now 120/6 um with its bulk at vdd, the
   mirror load and second stage are 6 um long, and the PMOS mirrors run at W/L 4. The gain is
   86 to 90 dB from 0.5 to 1.4 V at every corner (stability bench).

Phase margin in reset at the fast corner
   With 2.9 pF and 10 kOhm of Miller compensation, the reset case gave 52.5 degrees at the
   fast corner. 3.5 pF with 12 kOhm gives 64 degrees there (stability bench, fast).

vg drift after a railed output
   After the output railed high, vg drifted 0.3 mV and took about 2 us to settle. The
   second-stage PMOS load, pushed into triode, kicked the shared bias line through 5400 um^2
   of gate on a 1.5 uA diode. The PMOS mirrors were shortened from 8 to 4 um, and vg now
   settles within 20 uV 1.5 us after the reset closes at every corner.

Supply current over budget
   A x14 second stage drew 34.7 uA against 33 uA. It is now x12, and the CTIA draws 30.7 to
   32.0 uA across the corners.

Column bias
-----------

DAC sink headroom
   A regular-threshold PMOS diode at ibias left the DAC's 1.5 uA sink only 0.49 V at the slow
   corner. lvt devices leave it 0.93 V. A x4 NMOS branch then went over the 5 uA budget, so a
   0.19 uA branch is mirrored x8 to sink the CTIA's bias.

Bias current into column_bias
   In the column the DAC's bias sink draws 1.558 uA from column_bias at the typical corner,
   3.9 % above iref, because column_bias's lvt diode sits at another drain voltage than the
   dac bench's. column_bias was sized with that current, and the CTIA draws 31.5 uA with it.

Skimming DAC
------------

Long devices at the slow corner
   The kit's ss nfet_01v8 model fails to converge for L of 19.5 um or more, even for a single
   device at small Vds. Every long device is therefore 19 um long.

Compact reference and bias sinks
   Single 15 um sinks ran 9 % off the six-high units, and their 1/f noise dominated (243 uV
   from one sink). They are now stacks of the unit device. A three-high stack runs 2 % dense
   against half a six-high unit, so 63 copies (not 64) set LSB = iref/128 within 0.8 %.

Series filter on the gate line
   A res_high_po in series with the shared gate line adds its own 4kTR below the filter's
   corner. To help it would have to be well under the diode's 1/gm (about 50 kOhm), which puts
   the corner far above the 25 kHz band of interest. 300 kOhm to 3 MOhm raised the DAC's
   noise from 227 to 350-410 uV, so the line is filtered only by its own 90 pF, and the cells
   run at gm/I of about 10 /V.

Fixed source noise and headroom
   An undegenerated PMOS pair gave about 100 uV of held noise per device. Source degeneration
   halved it, but regular pfet devices then left the reference sink 0.21 V at the slow corner.
   The lvt pair leaves 0.42 V.

Trapezoidal integration error
   With the default trapezoidal method the DAC's current in a transient drifted 1 to 3 LSB
   for hundreds of microseconds while every node voltage had settled, a charge error on the
   90 pF gate line. reltol=1e-4 did not cure it. Every run now uses method=gear, which matches
   the DC value.

Sample-and-hold
---------------

Pedestal without dummies
   The first gate, without dummies, gave a pedestal of 1.57 mV at 1.4 V that changed sign
   across the range (sample_hold bench, tt). The channel charge of each device splits onto
   the hold capacitor by a share that depends on the input level. Half-size dummies on held,
   clocked in antiphase, take the charge back. The pedestal is now 0.034 mV or less at every
   corner.

Droop near the rail
   With held at 0.5 V and the source driven to 1.6 V, the lvt PMOS leaks 1.26 mV over 2 us at
   the fast corner (85 C), because its gate sits only 0.29 V above its source. A 0.5 um PMOS
   cut the leak but raised the pedestal to 0.15 mV, so the 0.35 um device stays. Within the
   0.5 to 1.4 V swing the droop is 0.01 mV, and the CTIA output cannot swing that far inside
   the 2 us from hold to strobe.

Comparator
----------

Latch decision depended on the time step
   With a 2/0.15 clock tail the StrongARM regenerated within one 2 ns step and decided wrongly
   with 200 mV at its inputs. The tail is now 0.5/1, so regeneration spans many steps, and the
   comparator bench caps the step at 50 ps in its trip and timing runs. Steps of 15 ps and
   50 ps agree within 0.02 mV.

Hysteresis at the fast corner
   With the NAND latch on the StrongARM outputs, the trip point was +1.7 mV after a low
   decision and under +0.5 mV after a high one, because the NAND inputs load the latch nodes
   unequally according to the stored state. Two minimum inverters on each side isolate the
   latch and removed the hysteresis.

Kickback offset
   Unequal source impedances on inp (1.1 pF) and vref (10 kOhm alone) turned kickback into
   about 1 mV of offset at the fast corner. 100 fF on each preamplifier output absorbs the
   kickback, which leaves 0.25 mV and makes the block independent of how vref is decoupled.

Column and benches
------------------

Every decision read the previous window
   In the first column run the 100 kOhm pixel ended at code 192 instead of about 159. The
   logic's input bridge had two thresholds (0.7 V and 1.0 V), so each 5 ns clock edge passed
   through the unknown state, and Icarus saw two rising edges 2 ns apart. The strobe lasted
   2 ns and the decision slot came before the comparator had resolved. The bridge now has one
   threshold at 0.9 V, and the column bench gives -13.8 mV at the typical corner.

Noise bench saved nothing for .noise
   A save list of four nodes left .noise with no data. The bench saves everything (its runs
   are small), and it takes each spectrum with setplot previous, because the numbering of
   plots differs between runs.

Test-mode read-back taken after the next code
   The first test_mode run counted 7 misread codes at the tester pins. The bench read them at
   77 us, but the tester's next code had already been taken at the 76.5 us clock rise. The
   code pins are now read at 75.8 us and the like, after each window and before the next code,
   and no code is misread at any corner.

Noise bench lost the supply between pixels
   ``{vdd}`` is not expanded inside ``.control``, and a vector taken from the first operating
   point vanished once the current plot moved on, so the DAC codes of the second and third
   pixels were never applied. The supply is now kept in a variable, set once from the first
   operating point.

Stability figure printed on a failed measurement
   A failed measurement once let pm_deg print a passing 360 degrees. The stability bench now
   prints pm_deg only when all three cases are measured and every operating point is within
   1 mV of where it was set.

INL ramp short of 1.4 V at the slow corner
   At the slow corner the ramp had not reached 1.4 V when the run ended, so the fit missed
   the top of the swing. The inl bench now runs for 26 us with code 205, which centres the
   typical ramp at 17.0 us and gives 18.7 us at slow and 15.1 us at fast.

Search logic
------------

Search lost after test mode
   A search cut off by test mode did not start again when test fell with cal still high,
   because the logic re-arms only on seeing cal low. Test mode now re-arms the search it
   abandons, so a new search starts at the slot after the unused first window. This was found
   with a scratch Icarus sequence; the logic bench that will hold the case is not built yet.
