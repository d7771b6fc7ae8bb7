.. Written by doc/datasheet.py (make datasheet) from runs/ and build/gds/chain.gds. Edit the script,
   not this file.

gyre-ladder
===========

gyre-ladder is a nanowatt delay line with sixteen non-inverting taps in a 1.2 geometric progression, built for the inductor on-time of an energy-harvesting power-management chip. It is made in IHP SG13G2 with sg13_lv devices and works from 1.08 to 1.32 V over 0 to 70 C. In the slow range tap 1 is 250 ns and tap 16 is 3851.8 ns. The fast range quadruples the starving current, so each tap is a quarter of its slow value.

The line contains four analog blocks. bias_dac mirrors the bench current into the control voltages VCTRLP and VCTRLN through a 5-bit binary-weighted NMOS mirror. The chain is twenty current-starved cells of one inverter pair each, whose delay is set by the width of their starving devices alone. tap_mux is a 16:1 transmission-gate mux with dummy inputs on the untapped nodes, and out_schmitt is a Schmitt-trigger buffer whose input stage is starved from the same bias. The trim logic trim_sar is synthesisable SystemVerilog placed beside the line.

Pins
----

The pins of gyre_ladder (cells/gyre_ladder.spice) are listed below in SPICE order. Buses are binary with the highest bit first.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - IN
     - input
     - line input, delayed on both edges without inversion
   * - OUT
     - output
     - the selected tap through out_schmitt
   * - SEL[3:0]
     - input
     - tap select, binary, tap = SEL + 1
   * - TRIM[4:0]
     - input
     - trim code, binary, a larger code gives a shorter delay
   * - TRIMH
     - input
     - half-unit trim leg, high after a search
   * - RANGE
     - input
     - low for the slow range, high for the fast range
   * - IREF
     - current input
     - bench current, 20 nA in parallel with 1 GOhm to VSS and 1 pF
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - supply
     - ground

trim_sar (logic/trim_sar.sv) sits between the harvester and the line. It drives IN, SEL, TRIM, TRIMH and RANGE and takes OUT back as tap.

.. list-table::
   :header-rows: 1
   :widths: 15 12 10 63

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - bench clock, 96.3 ns
   * - rst_n
     - input
     - 1
     - asynchronous reset, asserted low, released through two flops
   * - range_ext
     - input
     - 1
     - the harvester's range, synchronised
   * - in_ext
     - input
     - 1
     - the harvester's input, gated onto in_line
   * - sel_ext
     - input
     - 4
     - the harvester's tap select
   * - tap
     - input
     - 1
     - the line's OUT
   * - trim
     - output
     - 5
     - the line's TRIM, the stored code of the range
   * - trimh
     - output
     - 1
     - the line's TRIMH, set once a range is stored
   * - range_line
     - output
     - 1
     - the line's RANGE
   * - in_line
     - output
     - 1
     - the line's IN
   * - sel_line
     - output
     - 4
     - the line's SEL, 15 until both codes are stored
   * - out_ext
     - output
     - 1
     - the harvester's output, low while busy
   * - busy
     - output
     - 1
     - high while searching or settling after a range change
   * - done
     - output
     - 1
     - high once both ranges are stored

Operation
---------

Tap selection
~~~~~~~~~~~~~

SEL selects tap SEL + 1, and OUT follows IN after that tap's delay on both edges. SEL is decoded by standard cells and should be held steady while an edge is in the line. A delay is measured from IN at VDD/2 to OUT at VDD/2, and rising and falling edges are given separately. The nominal delays are:

.. list-table::
   :header-rows: 1
   :widths: 10 10 20 20

   * - Tap
     - SEL
     - Slow range (ns)
     - Fast range (ns)
   * - 1
     - 0
     - 250.0
     - 62.5
   * - 2
     - 1
     - 300.0
     - 75.0
   * - 3
     - 2
     - 360.0
     - 90.0
   * - 4
     - 3
     - 432.0
     - 108.0
   * - 5
     - 4
     - 518.4
     - 129.6
   * - 6
     - 5
     - 622.1
     - 155.5
   * - 7
     - 6
     - 746.5
     - 186.6
   * - 8
     - 7
     - 895.8
     - 223.9
   * - 9
     - 8
     - 1075.0
     - 268.7
   * - 10
     - 9
     - 1289.9
     - 322.5
   * - 11
     - 10
     - 1547.9
     - 387.0
   * - 12
     - 11
     - 1857.5
     - 464.4
   * - 13
     - 12
     - 2229.0
     - 557.3
   * - 14
     - 13
     - 2674.8
     - 668.7
   * - 15
     - 14
     - 3209.8
     - 802.4
   * - 16
     - 15
     - 3851.8
     - 962.9

The characteristics apply with IN driven by an sg13g2_buf_1, OUT loaded by an sg13g2_buf_2 input and 10 fF, and IREF fed by 20 nA in parallel with 1 GOhm to VSS and 1 pF.

Range
~~~~~

RANGE low selects the slow range and RANGE high the fast range, in which 39 of the 52 reference units are steered to VDD, so the DAC current is four times larger. The bias takes up to 161 us to settle after a change of RANGE from slow to fast and up to 285 us from fast to slow (bias_step bench, runs/review.csv). trim_sar holds OUT low for longer than that, as described below.

Trim
~~~~

The DAC current is IREF (40 + TRIM + TRIMH / 2) / 52 in the slow range and four times that in the fast range. A larger code therefore gives more current and shorter delays, and the 32 codes span about 1.79:1. The typical code is 12 in both ranges. TRIMH adds half a unit, which centres the residual of the search between two codes.

Start-up search
~~~~~~~~~~~~~~~

After reset trim_sar searches the slow range and then the fast range. Each range is searched in two passes of a 5-bit successive approximation on tap 16, one on its rising edge and one on its falling edge, and the range's code is the mean of the two, rounded down. Every trial sets the next bit, waits for the bias and counts the 96.3 ns bench clock with SEL at 15, 40 periods in the slow range and 10 in the fast range (3852 ns and 963 ns), from the rising edge of IN in a rising trial and from its falling edge in a falling trial, where IN is first held high for twice the count. The bit is kept while OUT has not yet followed IN at the end of the count. The first trial of each pass waits 6000 periods and the later trials 800 (77 us), so both searches take about 3.8 ms. TRIMH is set once both codes are stored. busy is high and out_ext is held low during the search, and done rises once both codes are stored.

After the search RANGE only selects between the two stored codes. in_ext reaches IN and OUT reaches out_ext through one gate each, so the path adds no clock quantisation. After every change of range_ext the path is closed for 3500 periods (337 us) while the bias steps, and it reopens only when in_ext and OUT are both low.

The sign-off line benches find their code with a search of the same rule in ladder/line.py on the transistors from a settled bias. trim_sar itself runs in the model benches and the sar bench around the line model, and in the cold-start runs around the transistors.

Characteristics
---------------

The figures come from the sign-off run of 5cdc984 (runs/signoff, recorded by make record), whose verdict was OPEN after 2226 s of checks, in a .ci/run of 2411 s and 246 minutes of CPU. OPEN means that every failing row is on the pending list, and it is not a sign-off. The locked corners are:

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 20 15

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - ss
     - ss
     - 1.08
     - 0
     - wcs
   * - ff
     - ff
     - 1.32
     - 70
     - bcs

The view of a figure is extracted when the chain was simulated as extracted from its layout, with bias_dac, tap_mux and out_schmitt as schematics carrying junction areas and estimated wire loads. Model figures come from the Verilog-A line (model/gyre_line.va) fitted at the same corner, and logic figures from Icarus and the OpenROAD flow, which sets its own corners. A blank corner is one that the row does not require. A row on the pending list is marked unmet with its figure.

Specification
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 10 7 7 7 9 12 10

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - View
     - Run
     - Status
   * - Slow range: every tap within 5% of nominal after trim, both edges, every corner (``trim_slow``)
     - at most 5 %
     - 3.88
     - 7.03
     - 22.51
     - extracted
     - sign-off run of 5cdc984
     - unmet (pending)
   * - Fast range: every tap within 5% of nominal after trim, both edges, every corner (``trim_fast``)
     - at most 5 %
     - 6.00
     - 12.84
     - 12.81
     - extracted
     - sign-off run of 5cdc984
     - unmet (pending)
   * - Slow range, before trim: each tap exceeds the one before by at least 12%, both edges (``step_slow_min``)
     - at least 12 %
     - 19.45
     - 18.68
     - 17.24
     - extracted
     - sign-off run of 5cdc984
     - met
   * - Slow range, before trim: each tap exceeds the one before by at most 28%, both edges (``step_slow_max``)
     - at most 28 %
     - 21.32
     - 23.74
     - 20.00
     - extracted
     - sign-off run of 5cdc984
     - met
   * - Fast range, before trim: each tap exceeds the one before by at least 12%, both edges (``step_fast_min``)
     - at least 12 %
     - 19.05
     - 18.38
     - 17.89
     - extracted
     - sign-off run of 5cdc984
     - met
   * - Fast range, before trim: each tap exceeds the one before by at most 28%, both edges (``step_fast_max``)
     - at most 28 %
     - 22.33
     - 27.95
     - 20.38
     - extracted
     - sign-off run of 5cdc984
     - met
   * - Tap 16 rising delay, slow range, typical code, no re-trim: mismatch sigma over mean (``mismatch_rise``)
     - at most 0.03
     - 0.0197
     -  
     -  
     - extracted
     - sign-off run of 5cdc984
     - met
   * - Tap 16 falling delay, slow range, typical code, no re-trim: mismatch sigma over mean (``mismatch_fall``)
     - at most 0.03
     - 0.0276
     -  
     -  
     - extracted
     - sign-off run of 5cdc984
     - met
   * - Slow-range line power, 100 kHz input, without bench current and trim logic (``power_slow``)
     - at most 300 nW
     - 245.50
     -  
     -  
     - extracted
     - sign-off run of 5cdc984
     - met
   * - Slow range: the trim search settles within one code of the best code (``sar_slow``)
     - at most 1 code
     - 0
     - 0
     - 1
     - model
     - sign-off run of 5cdc984
     - met
   * - Fast range: the trim search settles within one code of the best code (``sar_fast``)
     - at most 1 code
     - 1
     - 0
     - 0
     - model
     - sign-off run of 5cdc984
     - met
   * - Slow range: the model's tap-16 delay within 5% of the extracted transistors (``model_slow``)
     - at most 5 %
     - 0.391
     - 3.83
     - 3.67
     - model
     - sign-off run of 5cdc984
     - met
   * - Fast range: the model's tap-16 delay within 5% of the extracted transistors (``model_fast``)
     - at most 5 %
     - 1.76
     - 3.02
     - 0.967
     - model
     - sign-off run of 5cdc984
     - met
   * - Whole circuit, slow range, typical code: every tap within 5% of nominal on both edges at OUT (``function_tt``). It holds at the typical code with IREF fed by 20 nA in parallel with 1 GOhm and 1 pF. With the full 20 nA into the pin the typical code leaves tap 1's falling edge outside 5 %, which the search takes out.
     - at most 5 %
     - 3.40
     -  
     -  
     - extracted
     - sign-off run of 5cdc984
     - met
   * - Whole circuit at every corner: each of the 16 taps passes both edges to OUT, one clean edge each (``function``)
     - at least 32 edges
     - 32
     - 32
     - 32
     - extracted
     - sign-off run of 5cdc984
     - met
   * - bias_dac's reference loop (IREF through the unit gates' follower): phase margin, worse of both ranges (``bias_loop_margin``)
     - at least 45 deg
     - 59.07
     - 59.82
     - 61.27
     - extracted
     - sign-off run of 5cdc984
     - met
   * - Self-checking bench of the trim search around the line model (``sar_bench``)
     - at most 0 failures
     - 0
     -  
     -  
     - logic
     - sign-off run of 5cdc984
     - met
   * - Reset test in Icarus: no output unknown after reset (``sar_reset``)
     - at most 0 outputs
     - 0
     -  
     -  
     - logic
     - sign-off run of 5cdc984
     - met
   * - The trim logic through the kit's OpenROAD flow: routed with no violation (``sar_route``)
     - at most 0 violations
     - 0
     -  
     -  
     - logic
     - sign-off run of 5cdc984
     - met
   * - Worst setup slack of the trim logic at the slow and fast corners with a 5% derate (``sar_setup``)
     - at least 0 ns
     - 91.67
     -  
     -  
     - logic
     - sign-off run of 5cdc984
     - met
   * - Worst hold slack of the trim logic at the slow and fast corners with a 5% derate (``sar_hold``)
     - at least 0 ns
     - 0.13
     -  
     -  
     - logic
     - sign-off run of 5cdc984
     - met

The stretch rows are printed but gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 34 10 7 7 7 9 12 10

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - View
     - Run
     - Status
   * - Stretch: slow-range line power at most 100 nW at typical (``power_slow_stretch``)
     - at most 100 nW
     - 245.50
     -  
     -  
     - extracted
     - sign-off run of 5cdc984
     - stretch, missed
   * - Stretch: every slow-range tap within 7% of nominal before trim, typical, mid code (``untrimmed_slow``)
     - at most 7 %
     - 10.37
     -  
     -  
     - extracted
     - sign-off run of 5cdc984
     - stretch, missed
   * - Stretch: every fast-range tap within 7% of nominal before trim, typical, mid code (``untrimmed_fast``)
     - at most 7 %
     - 19.20
     -  
     -  
     - extracted
     - sign-off run of 5cdc984
     - stretch, missed

The unmet rows stand on the pending list (signoff/pending) as follows.

``trim_slow``
   after trim the slow range is at 3.9 % at tt (code 12), 7.0 % at ss (code 1) and 22.5 % at ff (code 30) on the extracted chain (sign-off run of 5cdc984, the search on both edges of tap 16), the baseline of the benches without a simulator shunt; the best of three recorded attempts at ff was 14.4 %, before the starvers were doubled for mismatch; the cells c1 to c10 do not follow C VDD / I over the corners because their starvers' drain junctions, about as large as the node's own capacitance, share charge with the node, so at ff taps 1 to 8 run 12 to 21 % longer than tap 16 (F2, F7, cell_tracking); the attempts are recorded in doc/design_notes.rst

``trim_fast``
   after trim the fast range misses by 6.0 % at tt (code 8), 12.8 % at ss (code 1) and 12.8 % at ff (code 24) on the extracted chain (sign-off run of 5cdc984, the search on both edges of tap 16), the baseline of the benches without a simulator shunt, against 7.1, 8.8 and 7.1 % before the starvers were doubled, the best of three recorded attempts; the causes are those of trim_slow, with the mux lag of R9 on top at ss, where taps 2 to 6 run 8 to 10 % longer than tap 16

Tap error after trim
~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/trim_slow.png
   :width: 800

   Error of every tap against nominal after trim in the slow range at tt, ss, ff, both edges, from the sign-off run of 5cdc984 (line_slow bench, extracted). Plotted by doc/datasheet.py from runs/signoff/taps.csv.

.. figure:: plots/trim_fast.png
   :width: 800

   Error of every tap against nominal after trim in the fast range at tt, ss, ff, both edges, from the sign-off run of 5cdc984 (line_fast bench, extracted). Plotted by doc/datasheet.py from runs/signoff/taps.csv.

Trim codes
~~~~~~~~~~

The line benches find the code with trim_sar's rule on the transistors and measure every tap at that code with TRIMH set. The model benches print the code that puts the model's tap 16 nearest nominal on both edges (best code) and the code that trim_sar settles on around the model.

.. list-table::
   :header-rows: 1
   :widths: 10 10 20 20 20

   * - Range
     - Corner
     - Line bench (extracted)
     - Model, best code
     - trim_sar on the model
   * - slow
     - tt
     - 12
     - 12
     - 12
   * - slow
     - ss
     - 1
     - 2
     - 2
   * - slow
     - ff
     - 30
     - 28
     - 27
   * - fast
     - tt
     - 8
     - 9
     - 8
   * - fast
     - ss
     - 1
     - 2
     - 2
   * - fast
     - ff
     - 24
     - 24
     - 24

.. figure:: plots/trim_codes.png
   :width: 800

   Trim code per corner in each range from the sign-off run of 5cdc984: line benches (extracted) as bars, the model benches' codes (model) beside them. Plotted by doc/datasheet.py from runs/signoff/taps.csv and runs/signoff/model.csv.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The model's tap 16 is compared with the extracted transistors at OUT with TRIMH set, at the typical code at which the model is fitted (delays below) and at the code that trim_sar settles on around the model (sign-off run of 5cdc984, model_slow and model_fast benches). The row takes the worse of the two.

.. list-table::
   :header-rows: 1

   * - Range
     - Corner
     - Rise, extracted (ns)
     - Rise, model (ns)
     - Fall, extracted (ns)
     - Fall, model (ns)
     - Error at trim_sar's code (%)
     - Worst error (%)
   * - slow
     - tt
     - 3910.6
     - 3925.9
     - 3854.7
     - 3847.6
     - at the fitted code
     - 0.39
   * - slow
     - ss
     - 3137.8
     - 3257.9
     - 2981.1
     - 3047.8
     - 3.35
     - 3.83
   * - slow
     - ff
     - 5003.6
     - 4892.6
     - 5163.5
     - 5135.1
     - 3.67
     - 3.67
   * - fast
     - tt
     - 902.3
     - 918.3
     - 893.5
     - 892.9
     - 1.33
     - 1.76
   * - fast
     - ss
     - 783.2
     - 803.4
     - 769.9
     - 776.5
     - 3.02
     - 3.02
   * - fast
     - ff
     - 1186.8
     - 1178.8
     - 1185.6
     - 1174.1
     - 0.48
     - 0.97

Recorded runs
~~~~~~~~~~~~~

These runs are too long for sign-off and are recorded by their make targets.

.. list-table::
   :header-rows: 1
   :widths: 40 15 10 10 25

   * - Figure
     - Limit
     - Figure at tt
     - View
     - Run
   * - Tap 16 rising delay, fast range, typical code, sigma over mean of 30 samples
     - none (mismatch_rise holds the slow range to 0.03)
     - 0.01834
     - extracted
     - runs/mismatch_fast.csv (make mismatch-fast)
   * - Tap 16 falling delay, fast range, typical code, sigma over mean of 30 samples
     - none (mismatch_fall holds the slow range to 0.03)
     - 0.02423
     - extracted
     - runs/mismatch_fast.csv (make mismatch-fast)
   * - Worst tap error at tt, slow range, code 12 with TRIMH, after the chain fit's last round (round 3)
     - 5 % (trim_slow)
     - 4.54 %
     - extracted
     - runs/fit.txt (make fit)

The crossings run the search and then taps 1 and 16 on the extracted chain once at each pairing of process, supply, temperature and passives outside the locked corners (runs/crossings.csv, make crossings). A code within two of either end of the span is marked near a rail.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Condition
     - Range
     - Code
     - Tap 1 rise (%)
     - Tap 1 fall (%)
     - Tap 16 rise (%)
     - Tap 16 fall (%)
     - Status
   * - ss_bcs
     - ss 1.08 V 0 C bcs
     - slow
     - 0
     - -0.30
     - -8.27
     - +0.15
     - -5.36
     - over 5 %, near a rail
   * - ss_bcs
     - ss 1.08 V 0 C bcs
     - fast
     - 0
     - +0.85
     - -7.76
     - -0.93
     - -3.66
     - over 5 %, near a rail
   * - ff_wcs
     - ff 1.32 V 70 C wcs
     - slow
     - 31
     - +26.23
     - +20.32
     - +5.27
     - +3.87
     - over 5 %, near a rail
   * - ff_wcs
     - ff 1.32 V 70 C wcs
     - fast
     - 27
     - +12.32
     - +6.63
     - +0.61
     - -0.10
     - over 5 %
   * - ff_lowv
     - ff 1.08 V 70 C bcs
     - slow
     - 13
     - +14.16
     - +10.48
     - +0.52
     - +2.62
     - over 5 %
   * - ff_lowv
     - ff 1.08 V 70 C bcs
     - fast
     - 9
     - +4.31
     - -0.80
     - -0.43
     - +0.91
     - within 5 %
   * - ss_hot
     - ss 1.08 V 70 C wcs
     - slow
     - 4
     - +0.19
     - -7.87
     - +1.63
     - -0.63
     - over 5 %
   * - ss_hot
     - ss 1.08 V 70 C wcs
     - fast
     - 2
     - +0.80
     - -5.36
     - +0.90
     - +1.18
     - over 5 %
   * - ff_cold
     - ff 1.32 V 0 C bcs
     - slow
     - 22
     - +13.53
     - +7.52
     - -0.16
     - +0.76
     - over 5 %
   * - ff_cold
     - ff 1.32 V 0 C bcs
     - fast
     - 17
     - +7.52
     - -0.20
     - +0.55
     - +0.14
     - over 5 %
   * - sf_lowv
     - sf 1.08 V 27 C typ
     - slow
     - 6
     - +0.71
     - -2.76
     - +2.38
     - -0.06
     - within 5 %
   * - sf_lowv
     - sf 1.08 V 27 C typ
     - fast
     - 3
     - +1.33
     - -5.01
     - +0.74
     - -0.01
     - over 5 %
   * - sf_highv
     - sf 1.32 V 27 C typ
     - slow
     - 20
     - +6.53
     - +2.30
     - +1.93
     - +0.05
     - over 5 %
   * - sf_highv
     - sf 1.32 V 27 C typ
     - fast
     - 16
     - +1.29
     - -4.83
     - +1.10
     - -1.19
     - within 5 %
   * - fs_lowv
     - fs 1.08 V 27 C typ
     - slow
     - 4
     - +3.40
     - -6.12
     - +1.37
     - +0.66
     - over 5 %
   * - fs_lowv
     - fs 1.08 V 27 C typ
     - fast
     - 2
     - +4.22
     - -7.99
     - -0.35
     - -0.03
     - over 5 %
   * - fs_highv
     - fs 1.32 V 27 C typ
     - slow
     - 18
     - +6.30
     - -2.34
     - +0.01
     - +0.13
     - over 5 %
   * - fs_highv
     - fs 1.32 V 27 C typ
     - fast
     - 14
     - +5.10
     - -5.90
     - +1.00
     - -0.07
     - over 5 %

bias_dac's reference is a loop through the follower that lifts the reference drains. Its loop gain is taken with the loop cut at the follower's gate, the operating point passed through an inductor, at code 16 at the locked corners and the crossings (runs/bias_loop.csv, make bias-loop, schematic).

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 20 20

   * - Corner
     - Slow, unity gain (kHz)
     - Slow, phase margin (deg)
     - Fast, unity gain (kHz)
     - Fast, phase margin (deg)
   * - tt
     - 5.69
     - 59.1
     - 5.32
     - 76.0
   * - ss
     - 6.00
     - 59.8
     - 5.45
     - 76.8
   * - ff
     - 4.41
     - 61.3
     - 4.93
     - 75.7
   * - ss_bcs
     - 6.84
     - 56.3
     - 6.38
     - 74.6
   * - ff_wcs
     - 3.85
     - 64.6
     - 4.21
     - 77.8
   * - ff_lowv
     - 4.42
     - 61.1
     - 4.92
     - 75.7
   * - ss_hot
     - 4.85
     - 61.3
     - 4.44
     - 77.6
   * - ff_cold
     - 6.51
     - 56.8
     - 6.24
     - 74.4
   * - sf_lowv
     - 5.79
     - 59.0
     - 5.37
     - 76.0
   * - sf_highv
     - 5.80
     - 58.9
     - 5.39
     - 76.0
   * - fs_lowv
     - 5.63
     - 59.3
     - 5.30
     - 76.0
   * - fs_highv
     - 5.64
     - 59.3
     - 5.32
     - 76.0

trim_sar runs in d_cosim around the transistor line (extracted chain) from a cold start, with VDD and IREF ramped from zero, and its code is compared with the line benches' search on the settled line (runs/sar_cold_start.csv, make cold-start). The same set-up changes range_ext while IN runs after a shorter search and watches out_ext (runs/range_step.csv, make range-step). Each file's notes give the commit and the waits:

- benches/sar_cold_start.py cold-start at commit 4e26f8a, corners ss, extracted chain, maximum step 10 ns, times from the start of the run, FIRST_WAIT 6000, STEP_WAIT 800, SETTLE 3500
- benches/sar_cold_start.py cold-start at commit 4e26f8a+changes, corners tt ff, extracted chain, maximum step 10 ns, times from the start of the run, FIRST_WAIT 6000, STEP_WAIT 800, SETTLE 3500
- benches/sar_cold_start.py range-step at commit 4e26f8a, corners ss, extracted chain, maximum step 10 ns, times from the start of the run, FIRST_WAIT 1800, STEP_WAIT 400, SETTLE 3500
- benches/sar_cold_start.py range-step at commit 4e26f8a+changes, corners tt ff, extracted chain, maximum step 10 ns, times from the start of the run, FIRST_WAIT 1800, STEP_WAIT 400, SETTLE 3500

.. list-table::
   :header-rows: 1
   :widths: 10 10 15 15 10 40

   * - Corner
     - Range
     - Code from a cold start
     - Code on the settled line
     - Done (ms)
     - Result
   * - tt
     - slow
     - 12
     - 12
     - 3.8867
     - ok
   * - tt
     - fast
     - 8
     - 8
     - 3.8867
     - ok
   * - ss
     - slow
     - -
     - -
     - -
     - failed: ngspice failed in build/sar_cold_start/ss (timestep too small), see cold_start.log
   * - ss
     - fast
     - -
     - -
     - -
     - failed: ngspice failed in build/sar_cold_start/ss (timestep too small), see cold_start.log
   * - ff
     - slow
     - 30
     - 30
     - 3.8867
     - ok
   * - ff
     - fast
     - 24
     - 24
     - 3.8867
     - ok

.. list-table::
   :header-rows: 1
   :widths: 10 14 12 12 10 10 32

   * - Corner
     - Change
     - First pulse, rise (%)
     - First pulse, fall (%)
     - Truncated pulse
     - Hold (us)
     - Result
   * - tt
     - slow to fast
     - +2.461
     - +1.346
     - no
     - 340.39
     - ok
   * - tt
     - fast to slow
     - +1.559
     - +0.064
     - no
     - 343.31
     - ok
   * - ss
     - slow to fast
     - -
     - -
     - -
     - -
     - failed: ngspice failed in build/range_step/ss (timestep too small), see range_step.log
   * - ss
     - fast to slow
     - -
     - -
     - -
     - -
     - failed: ngspice failed in build/range_step/ss (timestep too small), see range_step.log
   * - ff
     - slow to fast
     - +0.699
     - -0.055
     - no
     - 340.37
     - ok
   * - ff
     - fast to slow
     - +1.766
     - +0.419
     - no
     - 343.32
     - ok

Design benches
~~~~~~~~~~~~~~

The design benches check the blocks against the design targets from which the budgets of the specification's rows were built. These targets are not rows of the specification. The figures are from runs/review.csv (make review), which holds the rest of the benches' figures.

.. list-table::
   :header-rows: 1
   :widths: 40 14 9 9 9 10

   * - Figure (bench)
     - Design target
     - tt
     - ss
     - ff
     - View
   * - DAC monotonic over the 32 codes (1 = yes) (dac)
     - 1
     - 1
     - 1
     - 1
     - schematic
   * - DAC DNL, LSB (dac)
     - at most 0.5
     - 0.00752
     - 0.00952
     - 0.0681
     - schematic
   * - DAC current at code 31 over code 0, slow range (dac)
     - at least 1.75
     - 1.79
     - 1.79
     - 1.8
     - schematic
   * - DAC current at the typical code over IREF, slow range (dac)
     - 1
     - 0.999
     - 1
     - 1
     - schematic
   * - bias_dac power, nW (dac)
     - 50 (power budget)
     - 53
     - 47
     - 55.9
     - schematic
   * - P/N current ratio of a c20 starver pair, change over 1.08 to 1.32 V, % (bias)
     - at most 2
     - 4.12
     - 4.29
     - 6.3
     - schematic
   * - c5 delay over c20 delay, slow range (cell)
     - 0.065
     - 0.064
     - 0.0581
     - 0.0886
     - schematic
   * - c5 fast-range delay over a quarter of its slow-range delay (cell)
     - 1
     - 0.845
     - 1.08
     - 0.834
     - schematic
   * - off current onto a c20 node, % of the c20 current (leakage)
     - at most 1.5
     -  
     -  
     - 2.13
     - schematic
   * - mux path lag with out_schmitt as load, rising, ns (mux_path)
     - at most 0.3
     - 1.04
     - 3.23
     - 0.369
     - schematic
   * - mux path lag with out_schmitt as load, falling, ns (mux_path)
     - at most 0.3
     - 1.09
     - 2.82
     - 0.409
     - schematic
   * - out_schmitt hysteresis, mV (schmitt)
     - 60 to 140
     - 158
     - 265
     - 141
     - schematic
   * - out_schmitt centre against VDD/2, mV (schmitt)
     - within 30
     - 4.69
     - 88.5
     - -161
     - schematic
   * - OUT rise time, ns (schmitt)
     - under 2
     - 0.241
     - 0.279
     - 0.304
     - schematic
   * - OUT fall time, ns (schmitt)
     - under 2
     - 0.579
     - 0.623
     - 0.751
     - schematic
   * - bias settling to a quarter LSB after a trim step, us (bias_step)
     - within 77 (STEP_WAIT)
     - 32.9
     - 32
     - 34.9
     - schematic
   * - bias settling after a RANGE step from slow to fast, us (bias_step)
     - within 337 (SETTLE)
     - 141
     - 142
     - 161
     - schematic
   * - bias settling after a RANGE step from fast to slow, us (bias_step)
     - within 337 (SETTLE)
     - 229
     - 216
     - 285
     - schematic

Layout
------

The chain is drawn by layout/chain.py as one row of cells, 317.8 um by 27.7 um. bias_dac, tap_mux and out_schmitt are not drawn yet.

.. figure:: plots/chain_layout.png
   :width: 800

   The chain as drawn by make layout from cells/chain.spice (layout view), whole and at the input end. Plotted by doc/datasheet.py from build/gds/chain.gds with the PDK's layer colours.
