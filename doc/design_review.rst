Design review
=============

The plan was read before any circuit was drawn, for faults in ordinary operation, at limits and mode
changes, and against the budgets. A second reading of the plan and the specification added the cases C1
to C3. The first cut was then read as a design review, which gave F1 to F10, and the plan revised after
it was read once more, which gave V1 to V4. The built bias DAC, which departs from the revised plan, was
read on its own and worked through in simulation, which gave W1 and W2. The start-up search and the
model, as built, gave S1 and S2. A review of the whole line against its corners, with runs on copies, gave T1 to T9,
and the plan revised after it was read once more, which gave P1 to P5. Each finding below has its failing case, its severity, the
fix or the reason for none, the run that covers it, its latest figure and its status. Figures are
schematic simulations in ngspice 45, except that the sign-off runs simulate the chain as extracted from
its layout. A figure that names no other run comes from the last whole sign-off run. The design benches are `make review` (runs/review.csv, run on the sizes now in cells/),
the passive crossings are `make crossings` (runs/crossings.csv, run on the extracted chain of the redesign), and the
sign-off figures are from `signoff run signoff/gyre_ladder.toml` (runs/signoff/, `make record`).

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
     - 0.69 nA onto a c20 node, 2.13 % of I_c20 (32.4 nA) at ff 1.32 V 70 C, against 1.5 %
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
     - 1.78:1 span with N0 = 40 and TRIMH, typical code 12 (see C3)
     - codes found by the line benches at every corner
     - codes found with N0 = 40 and the typical code at 12: 13 at tt in the slow range, and 11, 6 and 26 at tt, ss and ff in the fast range (sign-off run of 8acbc26); the slow range has no figure at ss and ff
     - open
   * - R6
     - every search step: the bias is still moving
     - wrong code on chip
     - wait per step taken from the bias_step bench, to be a parameter of trim_sar
     - bias_step bench at tt and ss
     - a trim step settles to a quarter LSB in 29.0 us at tt and 28.7 us at ss, time constant 23.3 and 23.1 us, RANGE step from slow to fast 141 and 142 us (bias_step bench)
     - measured; trim_sar's step wait is a parameter, 800 clocks (77 us)
   * - R7
     - model_slow at tt: the model has no trim input
     - breaks sar and model rows
     - TRIM, TRIMH and RANGE inputs on the model
     - model rows
     - gyre_line has TRIM[4:0], TRIMH and RANGE inputs; model_slow 0.39, 3.83 and 3.67 % and model_fast 1.76, 3.02 and 0.97 % at tt, ss and ff, each the worse of the fitted code and trim_sar's code; trim_sar around the model settles 0, 0 and 1 codes from the model's best in the slow range and 1, 0 and 0 in the fast range (sar_slow, sar_fast)
     - fixed
   * - R8
     - a RANGE change mid-cycle puts test pulses on OUT
     - harvester over-current
     - both ranges searched at start-up, RANGE selects, IN and OUT gated while busy
     - range_step bench, logic testbench
     - trim_sar holds out_ext low and sel_line at 15 through both searches around the line model at the fits of tt, ss and ff (sar bench, tb_sar_model, 0 failures) and around the stand-in line (logic/tb_trim_sar.sv, 0 failures); around the transistor line a range change while IN runs passed no truncated pulse at tt, ss and ff (runs/range_step.csv)
     - fixed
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
     - sar bench (tb_sar_model around the line model)
     - both stored codes within one of the model's best from either range_ext, then both edges of tap 16 within the model's own error in both ranges without a reset, at the fits of tt, ss and ff (sar bench, tb_sar_model cases from range_ext 0 and 1, 0 failures)
     - fixed
   * - C2
     - the first trial after power-up runs before the bias is up and keeps the top bit
     - wrong code at ss
     - a longer first wait per range, sized from cold-start and RANGE-step runs, written into the trim_sar rule
     - sar_cold_start
     - trim_sar's first wait is 6000 clocks (578 us) in each of its four passes; from VDD and IREF ramped from zero both stored codes equal the search on the settled line at tt and ff (runs/sar_cold_start.csv, make cold-start); at ss ngspice stopped 2.93 ms into the search, and a run with the first wait cut to 154 us stored 18 against 12 at tt, so the long wait is needed
     - open for ss (sar_cold_start in signoff/pending)
   * - C3
     - the trim span is not checked with capacitors crossed against supply and transistors
     - tap 16 short at ss with bcs capacitors
     - crossings ss 1.08 V 0 C bcs and ff 1.32 V 70 C wcs added, and the span recentred from them
     - make crossings
     - on the redesign the search needs code 0 at ss with bcs in both ranges, where slow tap 16 still falls 5.4 % short, and code 31 at ff 1.32 V 70 C with wcs in the slow range, where tap 1 is still 26 % long (make crossings, extracted chain)
     - open
   * - F1
     - ss and ff after trim: slow tap 1 +7.4 % rising and +34.2 % falling at ff, tap 16 falling against rising 0.92 at ss and 1.07 at ff
     - breaks trim rows at ss and ff
     - the same starvers in both inverters of a cell, the same load on x and y, Schmitt trip points from device ratios or one current, a cascoded P/N copy
     - line benches at ss and ff, schmitt bench, bias bench
     - equal starvers in both inverters and a dummy on x are built, and each cell's two edges agree within 1.2 % on the extracted chain at tt (fit run); the Schmitt kept is still a fight of the starved currents (centre +89 mV at ss, -161 mV at ff); after the starvers were doubled for mismatch, trim_slow is 4.5, 12.1 and 20.3 % and trim_fast 8.1, 12.6 and 12.6 % at tt, ss and ff (sign-off run of 7636b51)
     - open
   * - F2
     - ss after trim: slow tap 1 +14.8 % against tap 16 -0.9 % (rising), fast tap 1 +21.4 % against tap 16 +0.3 %
     - breaks trim rows at ss
     - inner devices sized for c5 of the fast range at code 31 at ss 1.08 V 0 C, starvers near 1 um with one smooth width rule
     - cell bench over a current sweep in both ranges, line benches
     - starvers narrowed to one 0.5 um x 1 um finger per c20 current and the inner devices of c1 to c5 doubled, then doubled to two fingers for mismatch; c5 over c20 in the slow range is 0.064, 0.059 and 0.089 at tt, ss and ff against 0.065 (cell bench) because the starvers' drain charge does not follow the bias, and at ff the early taps run 14 to 20 % long against tap 16 after trim (sign-off run of 7636b51)
     - open
   * - F3
     - ff: the fast range rails at code 31 while the slow range finds 18
     - breaks trim_fast at ff
     - cascoded copies, and a range switch that steers reference units to a dump
     - dac bench and crossings in both ranges
     - the fast range finds code 24 at ff with the typical code at 12, and the slow range code 31 at ff and code 4 at ss (sign-off run of 7636b51); at ff the slow range's mid code runs 22 to 49 % long, so its span is short at ff
     - open
   * - F4
     - the DAC is a PMOS mirror that draws the bench current out of IREF
     - departs from the specification's NMOS mirror
     - NMOS mirror of cascoded units with a separate cascode line, the bench current flowing into IREF
     - dac bench at ss 1.08 V 0 C and ff 1.08 V 70 C in both ranges
     - NMOS mirror fed into IREF, with a follower-lifted reference in place of the cascode line (W1, W2): monotonic, within 1.2 % of the ideal ratio over codes 0 to 31 in both ranges at tt, ss, ff and ff 1.08 V 70 C, I_dac at the typical code 1.00 to 1.01 IREF (dac bench)
     - fixed, see W1 and W2
   * - F5
     - the mux_path bench loads MUXOUT with 2 fF, while the out_schmitt input is about 10 fF
     - understates the lag that trim cannot remove
     - the real out_schmitt input as the bench load, shorter Schmitt input devices, level 2 sized at ss 1.08 V 0 C
     - mux_path bench
     - the real out_schmitt now loads MUXOUT; 3.23 ns rising and 2.82 ns falling at ss, 1.04 and 1.09 ns at tt (mux_path bench), set by level 1 at mid-rail
     - open
   * - F6
     - the function deck stopped at 16.49 us at tt (a SEL0 edge) and mismatch sample 29 at 5.10 us with "timestep too small" on iref
     - no function figure
     - every edge of a bench source drawn as eight PWL pieces, default gmin, no rerun with other settings
     - function deck at tt, ss and ff, mismatch bench
     - function_tt 3.40 % with 32 clean edges, 32 clean edges at ss and ff, 30 of 30 mismatch samples (sign-off run of 5cdc984)
     - fixed
   * - F7
     - cell bench: c5 fast over c20 slow against the design ratio -40.9 % at tt, +1.5 % at ss, -4.1 % at ff
     - tt outside ss to ff, a bench error or a discontinuity
     - explain it, and compare cells in the same range as well
     - cell bench
     - explained: the first cut's c5 starvers held more charge on their drains than the node, and that charge, shared with the node as the inner devices turn on, depends on VDD and threshold, not on the bias (doc/design_notes.rst, Starver drain charge); the cell bench now compares c5 and c20 in both ranges and at code 31
     - explained, tracking open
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
     - .ci/run on a clean clone of 7636b51 took 1626 s on 8 cores and 149 minutes of CPU, with the extracted chain's parallel fingers merged into 472 transistors; before the merge the extracted chain had taken it to 2556 s and 269 minutes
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
     - every starver is 1 um long (cells/chain.spice); the cell bench sweeps the cell current over c20 and c5 in both ranges and code 31
     - kept
   * - V2
     - ff 1.08 V 70 C with a DAC of two stacked diodes: the upper reference diode falls below saturation, the DAC gain is about 1.3 and the search sits at code 0
     - breaks trim rows at ff
     - a separate cascode line for the upper gates, the reference's lower gates tied to IREF
     - dac bench at ff 1.08 V 70 C in both ranges
     - the separate cascode line could not saturate the reference's upper device at ff 70 C (IREF at 12 to 29 mV); a follower from IREF drives the unit gates instead, and the DAC is within 1.8 % of its ratio at ff 1.08 V 70 C in both ranges (dac bench)
     - fixed another way, see W1 and W2
   * - V3
     - range_ext changed after the search while IN runs: the bias steps fourfold over about 60 us with OUT live
     - harvester over-current
     - trim_sar holds OUT low and ignores IN for a settle time after every range_ext change
     - range_step run (make range-step), sar bench
     - out_ext held low for 340 to 344 us after each change, against SETTLE (3500 clocks, 337 us), with no truncated pulse and the first pulse after the hold within 5 % at tt and ff in both directions (runs/range_step.csv, make range-step), and around the line model and the stand-in line (tb_sar_model, tb_trim_sar); at ss a first run held and passed no truncated pulse, with its first pulse 6.3 % long after a shortened search that stored code 0 against 2 (runs/range_step.csv as committed in 6e57b70), and the run with longer waits stopped in ngspice
     - fixed at tt and ff; ss is in signoff/pending (range_step)
   * - V4
     - the uncascoded PMOS copy's drain follows VDD, so I_N / I_P moves 4.6 % at tt from 1.08 to 1.32 V
     - uses most of the 1 % rise and fall budget
     - a cascoded copy, with the P/N ratio within 2 % from 1.08 to 1.32 V
     - bias bench of the P/N ratio over supply at tt, ss and ff
     - the copy into the NMOS diode is cascoded; the P/N ratio of a c20 starver pair with its drain at half the supply moves 4.1, 4.3 and 6.3 % over 1.08 to 1.32 V at tt, ss and ff, and sits 0.995, 1.000 and 0.969 of its ideal (bias bench, starvers and diodes doubled), against 2 %
     - open

   * - W1
     - ss 1.08 V 0 C, code 16: a RANGE step from fast to slow pulls IREF down by about 60 nA as 39 reference units reconnect, ref undershoots 23 % and VCTRLN rings by 15 LSB, settling to a quarter LSB in 213 us, while the bias_step bench steps only from slow to fast (141 us)
     - a settle time sized from one direction releases OUT about 70 us early after a range change
     - step RANGE both ways in the bias_step bench and take the longer settle time for trim_sar's hold
     - bias_step bench in both directions at tt, ss and ff
     - from fast to slow the bias settles to a quarter LSB in 229, 216 and 285 us at tt, ss and ff, from slow to fast in 141, 142 and 161 us (bias_step bench, runs/review.csv); trim_sar's hold is now 3500 clocks (337 us)
     - fixed
   * - W2
     - the follower and the reference form a loop (DC loop gain 33 to 48, unity gain at 4.4 to 6.5 kHz), while the plan says no block has a feedback amplifier or self-biased loop, so no row shows its stability or start-up
     - a sign-off coverage gap, no failure found
     - a loop-gain bench with the loop broken at the follower gate, a phase margin row, and a start-up run with VDD and IREF ramped from zero
     - loop-gain bench with the loop cut at the follower gate, run by sign-off at tt, ss and ff in both ranges (bias_loop bench, row bias_loop_margin) and at the crossings by make bias-loop; cold-start runs
     - phase margin 59.1 degrees at tt, the worse range (sign-off run of 5cdc984); 56 to 65 degrees in the slow range and 74 to 78 degrees in the fast range at tt, ss, ff and nine crossings, unity gain 3.8 to 6.8 kHz (runs/bias_loop.csv, make bias-loop); from VDD and IREF ramped from zero the search finds the settled line's codes at tt and ff (runs/sar_cold_start.csv); 10.6 % overshoot at tt and 9.8 % at ss for a 1 nA step of bench current (bias_step bench)
     - fixed; start-up at ss is listed with sar_cold_start
   * - S1
     - ss, slow range: a search on tap 16's rising edge alone settles on code 5 around the model, where the code that centres both edges is 3, because the rising and falling delays part by about 10 %
     - breaks sar_slow at ss
     - each range searched on each edge, the mean code stored (trim_sar and the line benches' stand-in search)
     - sar_slow, sar_fast, sar bench
     - 0, 0 and 1 codes from the model's best in the slow range and 1, 0 and 0 in the fast range at tt, ss and ff; the search takes 3.8 ms
     - fixed
   * - S2
     - ff, slow range: the model compared at the code that trim_sar settles on (27) misses the extracted transistors by 6.3 %, against 2.4 % at the fitted code, because the Schmitt's trip points move with the bias
     - breaks model_slow at ff once the row is taken at the code in use
     - the Schmitt's trip points fitted at codes 0 and 31 as well, and moved with the count in the model
     - model_slow, model_fast at the fitted code and at trim_sar's code
     - 3.67 % at ff in the slow range; every model row within 3.9 %
     - fixed
   * - T1
     - ff 1.32 V 70 C, slow range: c1 to c10 run 8 to 22 % long against c20 after a tap-16 trim
     - breaks trim rows
     - less drain capacitance per unit current in the starvers (narrow, longer fingers), graded drain capacitors where drain charge is left
     - tracking bench with real and ideal starvers (make tracking), cell variants (make tracking-variants)
     - c5 against c20 spreads 21.9 % over the twelve corners in the slow range with real starvers (runs/tracking.csv), and spread 4.8 % with ideal copies in the run of d680bfd; 0.15 x 3.33 um fingers alone 17.5 % (slow) and 23.5 % (fast), with graded cmim and 0.3 um inner devices 3.8 and 7.7 % over tt, ss and ff (runs/tracking_variants.csv)
     - open, cells as built (cell_tracking)
   * - T2
     - ss 1.08 V 0 C: the inner devices of c5 carry 7.8 times the current density of c20's
     - breaks trim rows
     - inner devices 0.3 um long from c10 on, larger inner devices in the early cells within the power row
     - tracking bench with ideal starvers, cell variants
     - with ideal copies the fast range still spread 11.7 % (c6, run of d680bfd), and they split rise from fall by 4.6 % (runs/tracking.csv); 0.3 um from c10 with x0.63 diodes 9.9 / 11.9 %; c1 to c5 inner devices x2 17.0 % at an estimated 318 nW (runs/tracking_variants.csv)
     - open, cells as built (cell_tracking)
   * - T3
     - ss: rise and fall part by 10 to 13 % at every tap
     - breaks trim rows
     - Schmitt trip points from device ratios, a budget on the output path's rise-minus-fall skew at the tap's own slope
     - schmitt bench, output_skew bench
     - fight Schmitt of the line: slow tap 16 skew +2.13, +4.12 and -5.46 %, fast tap 1 +7.55, +0.74 and +7.15 % at tt, ss and ff against 0.5 % (runs/review.csv); the stack Schmitt (bca194f) gives -0.07, -0.01 and +0.37 % at slow tap 16 and -2.70, -5.11 and -1.62 % at fast tap 1 (runs/review.csv at bca194f)
     - open (schmitt_budget, output_skew)
   * - T4
     - the ratio-set Schmitts stopped ngspice at the OUT edge
     - breaks every line bench
     - a deliberate few-fF capacitor on the regenerating node, then 48 tap runs at tt, ss and ff with no stop; never a weaker circuit
     - tap runs (benches/tap_runs.py, runs/tap_runs.csv)
     - the stack Schmitt with 5 fF on y and on its first inverter's output stopped 1 of 48 tap runs (ff tap 15, runs/tap_runs.csv at a112638); with its shorts driven from behind the second inverter (bca194f) it ran 96 tap runs in both ranges without a stop and failed one operating point at ss, fast range, mid code, tap 8 (doc/design_notes.rst, Stack Schmitt); the fight Schmitt kept in the line ran all 96 tap runs in both ranges (runs/tap_runs.csv)
     - open (schmitt_budget)
   * - T5
     - ss 1.08 V 0 C, fast tap 1: the mux lag of 3.24 ns rising and 2.82 ns falling does not scale with the bias
     - breaks trim_fast at ss
     - level-1 switches sized at ss within the leakage budget, or a starved Schmitt input ahead of level 2
     - mux_path bench with the real out_schmitt, leakage bench
     - spread 2.86 ns over tt, ss and ff as built, 2.58 ns with both levels widened (a copy, not kept), against 0.3 ns; node leakage 2.13 % of I_c20 from the cell and 0.62 % from the mux input at ff 1.32 V 70 C, against 1.5 % (runs/review.csv)
     - open (mux_lag_budget, leakage_budget)
   * - T6
     - the fit makes every tap nominal at tt, so the corner drift lands all on one side
     - breaks trim rows
     - fit to the middle of each tap's drift over tt, ss and ff, recorded with its drift table
     - make fit with the line at ss and ff
     - not built: the fit still aims every tap at nominal at tt (runs/fit.txt), and after trim the slow range is 3.9, 7.0 and 22.5 % at tt, ss and ff
     - open (trim_slow, trim_fast)
   * - T7
     - CI took 190 CPU minutes, about 100 of CI's 120 minutes on a 2-core machine
     - CI over its time on a small machine
     - keep the whole .ci/run under 150 CPU minutes, no row, corner or sample dropped
     - the CPU line printed by .ci/run
     - 202 CPU minutes on an idle machine (c12d82e); 371 minutes and 4775 s at 9c9b481 with up to six more ngspice runs of design work on the machine, 358 minutes and 3328 s at b4f73d8 with none, 246 minutes and 2411 s at 5cdc984 with none
     - open (ci_time)
   * - T8
     - five met rows have under 1 % of margin
     - a redesign for T1 to T6 can break them
     - keep them met through the redesign, widen them where it costs nothing
     - sign-off run
     - function_tt 3.40 of 5 %, model_slow 3.83 of 5 %, mismatch_fall 2.76 of 3 %, step_fast_max 27.9 of 28 %, sar_slow and sar_fast 1 of 1 code (sign-off run of 5cdc984); the line refitted around the stack Schmitt gave function_tt 3.52 % (runs/refit/ at a494abd)
     - open
   * - T9
     - ss: rshunt=1e12 in every bench lengthened tap 16's rise by 4.0 to 4.8 % and hid a 5.6 % model error
     - breaks model rows
     - shunt removed, model refitted
     - benches/shunt.py
     - model within 3.83 % at ss (runs/shunt.csv)
     - fixed
   * - P1
     - tt, slow range: the power table summed to 220 nW against a measured 246 nW, and the tracking candidates add up to 70 nW
     - breaks power_slow
     - the power bench split by block, the table rebased on the measured figure
     - power bench, one supply source per block
     - bias_dac 53.1, chain 139.6, tap_mux 3.2 and out_schmitt 49.7 nW, 245.5 nW in all at tt (power bench, sign-off run of 5cdc984)
     - fixed
   * - P2
     - every corner, both edges: a tracking limit of 2 % about the tt value left no room for rise against fall
     - breaks trim rows
     - each ratio spreads at most 3 % about its own middle, rise and fall part by at most 0.5 %, c6 and c15 added
     - tracking bench in both ranges
     - worst spread 21.9 % and worst split +6.2 % as built (runs/tracking.csv)
     - open (cell_tracking)
   * - P3
     - ff, taps 2 to 6: a second line for c1 to c5 alone leaves c6 to c10 with 0.4 to 0.8 of c5's drain-charge share
     - breaks trim rows at ff
     - a second bias line, if built, covers c1 to c10 with the main finger
     - tracking bench, bias_step and range_step benches
     - no second line built: the single-line variants are not yet run on the whole line
     - open
   * - P4
     - ss 1.08 V 0 C, fast taps 1 to 3: a 0.3 ns lag needs level 1 five to ten times wider, against the leakage limit
     - breaks trim_fast
     - the rule set on the lag's spread over the corners, a starved Schmitt input ahead of level 2 if sizing fails
     - mux_path bench with the real load, leakage bench
     - sizing left 2.58 ns of spread; the starved input ahead of level 2 is not built
     - open (mux_lag_budget)
   * - P5
     - ss, fast range, c1 to c5: a 1 % inner-device target needs c20 nodes of 67 fF or more; a 0.3 um inner length raises leakage
     - breaks power_slow or the leakage limit
     - inner length by position, the drift left a budget line, c20 leakage checked before a length is kept
     - cell variants, leakage at ff 1.32 V 70 C
     - 0.3 um inner devices sit 128 to 132 mV (NMOS) and 2 to 60 mV (PMOS) lower in threshold over tt, ss and ff, and raise c20's node leakage from 2.13 to 2.68 % of I_c20 with the x0.63 diodes; c1 to c5 inner devices x2 cost an estimated 318 nW (runs/tracking_variants.csv)
     - open (cell_tracking, leakage_budget)

Notes
-----

**R1.** The reference holds N0 + 12 units, so I_dac at the typical code is IREF. The dac bench puts it at
0.999, 1.000 and 1.000 IREF at tt, ss and ff in the slow range and 4.01, 3.99 and 4.01 IREF in the fast
range. The bias branches draw 47 to 56 nW.

**R3.** With two stacked 0.5 um x 0.13 um inner devices on each side of each inverter and stacked 0.15 um
mux inputs and dummies, the off current onto a c20 node at ff 1.32 V 70 C stays above the plan's 1.5 % of
I_c20: 2.13 % at ff (leakage bench). On the plan's scale, where 1.5 % of I_c20 is about 0.5 % of tap error, the excess is
under half a percent of tap error.

**R4.** The cell bench measures the middle of three equal cells: c20 in both ranges, c5 in both ranges
and c5 at code 31 in the fast range. The ratio of c5 to c20 against its tt value is the tracking error of
the cells c1 to c5, and the ratio of the fast to the slow range against four that of the range switch.

**R6.** A trim step settles to a quarter LSB in 30.5 us at tt and 29.8 us at ss, with time constants of
24.6 and 24.1 us (bias_step bench), because the follower loop and the 5 pF on IREF slow the bias. A RANGE
step settles in 141 to 142 us from slow to fast, and in 213 us from fast to slow at ss (W1). The first
trial after power-up needs a longer wait (C2), about 0.5 ms at ss from a start-up run made for W2.

**R9.** Level 1 stays minimal for leakage, and the lag at ss 1.08 V 0 C is set by its resistance at
mid-rail into the group line, level 2 and the Schmitt input. Widening level 2 eightfold raised the lag, and
cutting the group line's wire capacitance gained nothing measurable. Moving the Schmitt's starved input
stage ahead of level 2, as the plan allows, is the remaining step.

**C3.** The span of the first cut covered every corner and crossing with under 2.5 % to spare. On the
redesigned line the mid code runs 22 to 49 % long at ff (line benches), so the slow range's span does not
cover ff with room for mismatch. make crossings on the extracted chain needs code 31 at ff 1.32 V 70 C with
wcs and code 0, the bottom of the span, at ss 1.08 V 0 C with bcs (runs/crossings.csv).

**W1, W2.** The built DAC was read on its own against the specification and the plan, and its cases were
worked in transient and AC runs of the whole line made for that reading. The loop holds at every corner
and crossing run, with a phase margin of 57 degrees at worst, so W2 is a gap in what the sign-off shows,
not a failure found.
