Design review
=============

The plan was read before any circuit was drawn, for faults in ordinary operation, at limits and mode
changes, and against the budgets. A second reading of the plan and the specification added the cases
C1 to C3. Each finding below has its failing case, its severity, the fix or the reason for none, the
run that covers it, its latest figure and its status. Figures are schematic simulations in ngspice 45.
The design benches are `make review` (runs/review.csv), the passive crossings are `make crossings`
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
     - c5 fast over c20 slow against the design ratio: -40.9 % at tt, +1.5 % at ss, -4.1 % at ff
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
     - code 15 to 16: settles to a quarter LSB in 28.4 us at tt and 26.0 us at ss, time constant 11.4 and 9.9 us, RANGE step 60.1 and 56.8 us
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
     - the last .ci/run took 1807 s on 8 cores, and the ff line benches ran past their 30 minute limit
     - open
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
     - code 0 and code 31 bracket nominal at ss, ss with bcs, ff and ff with wcs; the closest is ss with bcs, code 0 at 1.007 of nominal on the falling edge
     - fixed, margin open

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
three c20 cells in the slow range, each at its own typical code. At tt the ratio sits 41 % below the
design ratio and at ss and ff within 5 % of it, so the tt figure itself is suspect and is not yet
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
span. The margin is 0.7 % at ss with bcs capacitors and 2.3 % at ff with wcs capacitors, which leaves
no room for the 3-sigma spread of mismatch, so the span itself must grow.

The crossings also show a rise-to-fall difference of 8 to 9 % at ss and ff on tap 16, against under
1 % at tt. The Schmitt centre moves from +17 mV at tt to +56 mV at ss and -55 mV at ff, and its starved
input stage sets tens of nanoseconds of each tap's delay, so a search on the rising edge leaves the
falling edge off at those corners.
