Design review
=============

The plan was read before any circuit was drawn, for faults in ordinary operation, at limits and mode
changes, and against the budgets. A second reading of the plan and the specification added the cases C1
to C3. The first cut was then read as a design review, which gave F1 to F10, and the plan revised after
it was read once more, which gave V1 to V4. The built bias DAC, which departs from the revised plan, was
read on its own and worked through in simulation, which gave W1 and W2. Each finding below has its failing case, its severity, the
fix or the reason for none, the run that covers it, its latest figure and its status. Figures are
schematic simulations in ngspice 45, except that the sign-off runs simulate the chain as extracted from
its layout. A figure that names no other run comes from the last whole sign-off run. The design benches are `make review` (runs/review.csv), the passive crossings are `make crossings`
(runs/crossings.csv), and the sign-off figures are from `signoff run signoff/gyre_ladder.toml`
(runs/signoff_table.md).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 20 12 22 14 19 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - latest figure
     - status
   * - R1
     - tt, slow range, code 16: the bias branches draw 0.86 uW
     - breaks power_slow
     - reference diode of N0 + typical code units (60 slow, 15 fast), so I_dac at the typical code is IREF
     - power bench, dac bench
     - line power 246 nW at tt (power bench); I_dac at the typical code is 1.13 IREF at tt, 1.23 at ss and 1.08 at ff (dac bench)
     - power met, ratio open
   * - R2
     - ff 1.32 V 70 C: DAC units of 0.3 nA under switch leakage
     - breaks trim rows at ff
     - PMOS legs steered to VCTRLN or to a replica dump, none gated off
     - dac bench at tt, ss and ff
     - monotonic at tt, ss and ff, DNL 0.33 LSB and INL 0.25 LSB at ff, span 1.78 to 1.82
     - fixed
   * - R3
     - ff 1.32 V 70 C: node leakage against I_c20
     - breaks trim rows or power_slow
     - stacked minimum-length inner devices and mux inputs, node C from cap_cmim
     - leakage bench
     - 0.43 nA onto a c20 node, 1.92 % of I_c20 (22.3 nA) at ff 1.32 V 70 C, against 1.5 %
     - open
   * - R4
     - ss and ff: early taps drift against tap 16
     - breaks trim rows
     - none beyond the plan's shared 0.5 um x 0.13 um stacked inner devices
     - cell bench, line benches at ss and ff
     - c5 fast over c20 slow against the design ratio: -36.5 % at tt, +7.2 % at ss, +4.0 % at ff (cell bench)
     - open
   * - R5
     - ff 1.32 V 70 C: the search rails at code 31
     - breaks trim rows at ff
     - 1.75:1 span with N0 = 40 and TRIMH, typical code 19 (see C3)
     - codes found by the line benches at every corner
     - codes found: 19 at tt, 8 at ss, 18 at ff (slow range), 15, 7 and 31 (fast range); the fast range rails at ff
     - open
   * - R6
     - every search step: the bias is still moving
     - wrong code on chip
     - wait per step taken from the bias_step bench, to be a parameter of trim_sar
     - bias_step bench at tt and ss
     - code 15 to 16: settles to a quarter LSB in 28.4 us at tt and 26.4 us at ss, time constant 11.4 and 10.2 us, RANGE step 60.2 and 56.8 us
     - measured, trim_sar not built yet
   * - R7
     - model_slow at tt: the model has no trim input
     - breaks sar and model rows
     - TRIM, TRIMH and RANGE inputs on the model
     - model rows
     - the model is not built yet
     - not built yet
   * - R8
     - a RANGE change mid-cycle puts test pulses on OUT
     - harvester over-current
     - both ranges searched at start-up, RANGE selects, IN and OUT gated while busy
     - range_step bench, logic testbench
     - trim_sar is not built yet
     - not built yet
   * - R9
     - ss 1.08 V 0 C, fast tap 1: mux dead zone adds 5 to 10 ns
     - breaks trim_fast at ss
     - level 1 minimal and stacked, level 2 widened (0.3 um NMOS, 0.6 um PMOS)
     - mux_path bench at tt, ss and ff
     - lag of the path 2.86 ns rising and 2.58 ns falling at ss 1.08 V 0 C, 0.76 and 0.80 ns at tt, against 0.3 ns
     - open
   * - R10
     - CI: line benches simulate about 330 us of the whole IP each
     - CI over its time
     - per-tap stop times, one-edge search, step limits and reltol set from the measured speed
     - duration printed by .ci/run
     - .ci/run on a clean clone took 860 s on 8 cores and 90 minutes of CPU, see F9
     - fixed
   * - C1
     - trim_sar has one range port, so the code stored for the other range is wrong
     - wrong fast-range code on chip
     - range_ext input and range_line output, written into the trim_sar rule in signoff/pending
     - sar bench case sar_ranges
     - trim_sar is not built yet
     - not built yet
   * - C2
     - the first trial after power-up runs before the bias is up and keeps the top bit
     - wrong code at ss
     - a longer first wait per range, sized from cold-start and RANGE-step runs, written into the trim_sar rule
     - sar_cold_start
     - trim_sar is not built yet
     - not built yet
   * - C3
     - the trim span is not checked with capacitors crossed against supply and transistors
     - tap 16 short at ss with bcs capacitors
     - crossings ss 1.08 V 0 C bcs and ff 1.32 V 70 C wcs added, and the span recentred from them
     - make crossings
     - code 0 and code 31 bracket nominal at ss, ss with bcs, ff and ff with wcs; the closest is ss with bcs, code 0 at 1.009 of nominal on the falling edge
     - fixed, margin open
   * - F1
     - ss and ff after trim: slow tap 1 +7.4 % rising and +34.2 % falling at ff, tap 16 falling against rising 0.92 at ss and 1.07 at ff
     - breaks trim rows at ss and ff
     - the same starvers in both inverters of a cell, the same load on x and y, Schmitt trip points from device ratios or one current, a cascoded P/N copy
     - line benches at ss and ff, make crossings
     - as the failing case (signoff run)
     - open
   * - F2
     - ss after trim: slow tap 1 +14.8 % against tap 16 -0.9 % (rising), fast tap 1 +21.4 % against tap 16 +0.3 %
     - breaks trim rows at ss
     - inner devices sized for c5 of the fast range at code 31 at ss 1.08 V 0 C, starvers near 1 um with one smooth width rule
     - cell bench over a current sweep in both ranges, line benches
     - as the failing case (signoff run)
     - open
   * - F3
     - ff: the fast range rails at code 31 while the slow range finds 18
     - breaks trim_fast at ff
     - cascoded copies, and a range switch that steers reference units to a dump
     - dac bench and crossings in both ranges
     - code 31 and 17.8 % after trim in the fast range at ff (signoff run)
     - open
   * - F4
     - the DAC is a PMOS mirror that draws the bench current out of IREF
     - departs from the specification's NMOS mirror
     - NMOS mirror of cascoded units with a separate cascode line, the bench current flowing into IREF
     - dac bench at ss 1.08 V 0 C and ff 1.08 V 70 C in both ranges
     - cells/bias_dac.spice is still the PMOS mirror
     - open
   * - F5
     - the mux_path bench loads MUXOUT with 2 fF, while the out_schmitt input is about 10 fF
     - understates the lag that trim cannot remove
     - the real out_schmitt input as the bench load, shorter Schmitt input devices, level 2 sized at ss 1.08 V 0 C
     - mux_path bench
     - 2.86 ns rising and 2.58 ns falling at ss with 2 fF (mux_path bench)
     - open
   * - F6
     - the function deck stopped at 16.49 us at tt (a SEL0 edge) and mismatch sample 29 at 5.10 us with "timestep too small" on iref
     - no function figure
     - every edge of a bench source drawn as eight PWL pieces, default gmin, no rerun with other settings
     - function deck at tt, ss and ff, mismatch bench
     - function_tt 2.53 % with 32 clean edges, 32 clean edges at ss and ff, 30 of 30 mismatch samples (signoff run)
     - fixed
   * - F7
     - cell bench: c5 fast over c20 slow against the design ratio -40.9 % at tt, +1.5 % at ss, -4.1 % at ff
     - tt outside ss to ff, a bench error or a discontinuity
     - explain it, and compare cells in the same range as well
     - cell bench
     - -36.5 % at tt, +7.2 % at ss, +4.0 % at ff (cell bench). The split input edges moved the c5 delays by 6 to 8 %, and tt still lies outside ss to ff
     - open
   * - F8
     - make fit ran at code 12 with 19 as the typical code, the notes claimed three rounds at code 12 and repeated a garbled block, and a test held a machine path
     - documents out of step with runs
     - make fit takes the typical code from benches/typical_code.inc, notes corrected, path removed
     - doc/design_notes.rst, runs/fit.txt, tests
     - notes and runs/fit.txt agree
     - fixed
   * - F9
     - CI took 1430 s and 1807 s with a load of 17 to 26 on 8 cores, because six line benches ran four ngspice jobs each and a missed edge ran again at twice the length
     - CI over its time
     - one ngspice process for each run that signoff starts, tap runs that end at the falling output edge, no reruns, a step limit of the delay over 200 and at most 10 ns
     - duration and CPU time printed by .ci/run
     - .ci/run on a clean clone took 860 s on 8 cores and 90 minutes of CPU, each line bench 8 to 9 minutes of CPU (signoff sim)
     - fixed
   * - F10
     - signoff/pending listed the four step rows as unmeasured although they had passed
     - a pending list out of step hides a met row
     - signoff/pending rewritten from every sign-off run
     - pending list printed by .ci/run
     - the list matches the signoff run
     - fixed
   * - V1
     - a rule of VCTRLN at least 0.2 V at ff 70 C would need starvers 25 to 45 um long, whose channel charge is several node charges
     - breaks every trim row
     - rule dropped, starvers near 1 um, the diodes' drain conditions matched by cascodes
     - cell bench over a current sweep
     - every starver is 1 um long (cells/chain.spice)
     - kept, cell bench open
   * - V2
     - ff 1.08 V 70 C with a DAC of two stacked diodes: the upper reference diode falls below saturation, the DAC gain is about 1.3 and the search sits at code 0
     - breaks trim rows at ff
     - a separate cascode line for the upper gates, the reference's lower gates tied to IREF
     - dac bench at ff 1.08 V 70 C in both ranges
     - the cascoded NMOS DAC is not built yet
     - not built yet
   * - V3
     - range_ext changed after the search while IN runs: the bias steps fourfold over about 60 us with OUT live
     - harvester over-current
     - trim_sar holds OUT low and ignores IN for a settle time after every range_ext change
     - range_step bench, sar bench case
     - trim_sar is not built yet
     - not built yet
   * - V4
     - the uncascoded PMOS copy's drain follows VDD, so I_N / I_P moves 4.6 % at tt from 1.08 to 1.32 V
     - uses most of the 1 % rise and fall budget
     - a cascoded copy, with the P/N ratio within 2 % from 1.08 to 1.32 V
     - bias bench of the P/N ratio over supply at tt, ss and ff
     - the cascoded copy is not built yet
     - not built yet

   * - W1
     - ss 1.08 V 0 C, code 16: a RANGE step from fast to slow pulls IREF down by about 60 nA as 39 reference units reconnect, ref undershoots 23 % and VCTRLN rings by 15 LSB, settling to a quarter LSB in 213 us, while the bias_step bench steps only from slow to fast (141 us)
     - a settle time sized from one direction releases OUT about 70 us early after a range change
     - step RANGE both ways in the bias_step bench and take the longer settle time for trim_sar's hold
     - bias_step bench in both directions at tt, ss and ff
     - 213 us fast to slow and 141 us slow to fast at ss (a transient run of the whole line made for this reading, not kept as a bench)
     - open
   * - W2
     - the follower and the reference form a loop (DC loop gain 33 to 48, unity gain at 4.4 to 6.5 kHz), while the plan says no block has a feedback amplifier or self-biased loop, so no row shows its stability or start-up
     - a sign-off coverage gap, no failure found
     - a loop-gain bench with the loop broken at the follower gate, a phase margin row, and a start-up run with VDD and IREF ramped from zero
     - loop-gain and start-up benches, to be built
     - phase margin 56.8 degrees at worst (ff 1.32 V 0 C, slow range) and 57 to 78 degrees at tt, ss, ff and six crossings in both ranges; start-up at ss settles 462 us after VDD and IREF are up (AC and transient runs made for this reading, not kept as benches); 10.6 % overshoot at tt and 9.8 % at ss for a 1 nA step of bench current (bias_step bench)
     - open

Notes
-----

**R1.** The reference diode holds N0 + 19.5 units, so the ideal I_dac at the typical code is 0.99 IREF.
The legs sit at about 1 V of source-drain voltage and the diode at its own gate voltage, and even at
L = 20 um that difference gives the legs 8 to 23 % more current over the corners. The power row is met,
and the ratio is absorbed by the chain fit and the trim. A cascode on the legs would remove it.

**R3.** With two stacked 0.5 um x 0.13 um devices on each side of each inverter and stacked 0.15 um mux
inputs, the off current onto a c20 node at ff 1.32 V 70 C is 0.43 nA, 1.92 % of I_c20. The plan's
1.5 % cannot be reached with these devices at I_c20 near 22 nA. On the plan's scale, where 1.5 % of
I_c20 is about 0.5 % of tap error, this is about 0.64 % of tap error.

**R4.** The cell bench compares the middle of three c5 cells in the fast range with the middle of
three c20 cells in the slow range, each at its own typical code. At tt the ratio sits 37 % below the
design ratio and at ss and ff within 8 % of it, so the tt figure itself is suspect and is not yet
explained. Because the chain widths are fitted at OUT, including the mux and Schmitt path, the absolute
ratio is not the design figure. The shape over the corners is read from the line benches instead.

**R6.** The 3 pF decoupling of each bias line and the stacked diodes raised the time constant after a
trim step from 2.7 us to 11.4 us at tt. Five time constants, 57 us, fit the plan's step of 80 us.
The first trial after power-up needs a longer wait (C2).

**R9.** The level-2 switches were widened to 0.3 um NMOS and 0.6 um PMOS, which left 2.6 to 2.9 ns of
lag at ss 1.08 V 0 C, ten times the 0.3 ns budget and 4 to 5 % of fast tap 1. Moving the starved input
stage of the Schmitt ahead of level 2, as the plan allows, is the next step.

**C3.** With the first bias diodes the span covered every corner, but the stacked diodes moved ss
1.08 V 0 C to 0.98 of nominal at code 0, outside the span. The reference diode was enlarged from 52 to
60 units, which moved the typical code from 12 to 19 and brought every corner and crossing inside the
span. The margin is 0.9 % at ss with bcs capacitors and 2.4 % at ff with wcs capacitors, which leaves
no room for the 3-sigma spread of mismatch, so the span itself must grow.

The crossings also show a rise-to-fall difference of 8 to 9 % at ss and ff on tap 16, against under
1 % at tt. The Schmitt centre moves from +17 mV at tt to +56 mV at ss and -55 mV at ff, and its starved
input stage sets tens of nanoseconds of each tap's delay, so a search on the rising edge leaves the
falling edge off at those corners.
