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
     - R1_FIGURE
     - R1_STATUS
   * - R2
     - ff 1.32 V 70 C: DAC units of 0.3 nA under switch leakage
     - breaks trim rows at ff
     - PMOS legs steered to VCTRLN or to a replica dump, none gated off
     - dac bench at tt, ss and ff
     - R2_FIGURE
     - R2_STATUS
   * - R3
     - ff 1.32 V 70 C: node leakage against I_c20
     - breaks trim rows or power_slow
     - stacked minimum-length inner devices and mux inputs, node C from cap_cmim
     - leakage bench
     - R3_FIGURE
     - R3_STATUS
   * - R4
     - ss and ff: early taps drift against tap 16
     - breaks trim rows
     - none beyond the plan's shared 0.5 um x 0.13 um stacked inner devices
     - cell bench, line benches at ss and ff
     - R4_FIGURE
     - R4_STATUS
   * - R5
     - ff 1.32 V 70 C: the search rails at code 31
     - breaks trim rows at ff
     - 1.75:1 span with N0 = 40 and TRIMH, typical code 19 (see C3)
     - codes found by the line benches at every corner
     - R5_FIGURE
     - R5_STATUS
   * - R6
     - every search step: the bias is still moving
     - wrong code on chip
     - wait per step taken from the bias_step bench, to be a parameter of trim_sar
     - bias_step bench at tt and ss
     - R6_FIGURE
     - R6_STATUS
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
     - R9_FIGURE
     - R9_STATUS
   * - R10
     - CI: line benches simulate about 330 us of the whole IP each
     - CI over its time
     - per-tap stop times, one-edge search, step limits and reltol set from the measured speed
     - duration printed by .ci/run
     - R10_FIGURE
     - R10_STATUS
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
     - C3_FIGURE
     - C3_STATUS

Notes
-----

NOTES
