.. Written by doc/datasheet.py (make datasheet) from runs/ and build/gds/chain.gds. Edit the script,
   not this file.

gyre-ladder
===========

gyre-ladder is a nanowatt delay line with sixteen non-inverting taps in a 1.2 geometric progression, built for the inductor on-time of an energy-harvesting power-management chip. It is made in IHP SG13G2 with sg13_lv devices and works from 1.08 to 1.32 V over 0 to 70 C. In the slow range tap 1 is 250 ns and tap 16 is 3851.8 ns. The fast range quadruples the starving current, so each tap is a quarter of its slow value.

The line contains four analog blocks. bias_dac mirrors the bench current into the control voltages VCTRLP and VCTRLN through a 5-bit binary-weighted NMOS mirror. The chain is twenty current-starved cells of one inverter pair each, whose delay is set by the width of their starving devices alone. tap_mux is a 16:1 transmission-gate mux with dummy inputs on the untapped nodes, and out_schmitt is a Schmitt-trigger buffer whose input stage is starved from the same bias. The trim logic trim_sar is SystemVerilog and runs on its own supply.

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
     - bench current, 20 nA into the pin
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

The characteristics apply with IN driven by an sg13g2_buf_1, OUT loaded by an sg13g2_buf_2 input and 10 fF, and 20 nA into IREF from a source of 1 GOhm and 1 pF.

Range
~~~~~

RANGE low selects the slow range and RANGE high the fast range, in which 39 of the 52 reference units are steered to VDD, so the DAC current is four times larger. The bias takes about 140 us to settle after a change of RANGE. trim_sar holds OUT low for that time, as described below.

Trim
~~~~

The DAC current is IREF (40 + TRIM + TRIMH / 2) / 52 in the slow range and four times that in the fast range. A larger code therefore gives more current and shorter delays, and the 32 codes span about 1.79:1. The typical code is 12 in both ranges. TRIMH adds half a unit, which centres the residual of the search between two codes.

Start-up search
~~~~~~~~~~~~~~~

After reset trim_sar searches the slow range and then the fast range, each by a 5-bit successive approximation on tap 16. Every trial sets the next bit, waits for the bias, raises IN with SEL at 15 and counts the 96.3 ns bench clock, 40 periods in the slow range and 10 in the fast range (3852 ns and 963 ns). The bit is kept while OUT is still low at the end of the count. After the fifth bit the code is stored and TRIMH is set. The first trial of each range waits 6000 periods and the later trials 800 (77 us), so both searches take about 1.9 ms. busy is high and out_ext is held low during the search, and done rises once both codes are stored.

After the search RANGE only selects between the two stored codes. in_ext reaches IN and OUT reaches out_ext through one gate each, so the path adds no clock quantisation. After every change of range_ext the path is closed for 2500 periods (241 us) while the bias steps, and it reopens only when in_ext and OUT are both low.

Note that the sign-off line benches do not yet run trim_sar. They find the code with a search of the same rule in ladder/line.py from a settled bias, and the codes below come from that search.

Characteristics
---------------

The figures come from the sign-off run of 2502eec (runs/signoff, recorded by make record), whose verdict was OPEN after 1855 s of checks. OPEN means that every failing row is on the pending list, and it is not a sign-off. The locked corners are:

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
     - 4.50
     - 12.07
     - 20.35
     - extracted
     - sign-off run of 2502eec
     - unmet (pending)
   * - Fast range: every tap within 5% of nominal after trim, both edges, every corner (``trim_fast``)
     - at most 5 %
     - 8.12
     - 12.58
     - 12.62
     - extracted
     - sign-off run of 2502eec
     - unmet (pending)
   * - Slow range, before trim: each tap exceeds the one before by at least 12%, both edges (``step_slow_min``)
     - at least 12 %
     - 19.46
     - 18.74
     - 17.24
     - extracted
     - sign-off run of 2502eec
     - met
   * - Slow range, before trim: each tap exceeds the one before by at most 28%, both edges (``step_slow_max``)
     - at most 28 %
     - 21.32
     - 23.69
     - 20
     - extracted
     - sign-off run of 2502eec
     - met
   * - Fast range, before trim: each tap exceeds the one before by at least 12%, both edges (``step_fast_min``)
     - at least 12 %
     - 19.05
     - 18.14
     - 17.89
     - extracted
     - sign-off run of 2502eec
     - met
   * - Fast range, before trim: each tap exceeds the one before by at most 28%, both edges (``step_fast_max``)
     - at most 28 %
     - 22.34
     - 27.10
     - 20.39
     - extracted
     - sign-off run of 2502eec
     - met
   * - Tap 16 rising delay, slow range, typical code, no re-trim: mismatch sigma over mean (``mismatch_rise``)
     - at most 0.03
     - 0.0197
     -  
     -  
     - extracted
     - sign-off run of 2502eec
     - met
   * - Tap 16 falling delay, slow range, typical code, no re-trim: mismatch sigma over mean (``mismatch_fall``)
     - at most 0.03
     - 0.0276
     -  
     -  
     - extracted
     - sign-off run of 2502eec
     - met
   * - Slow-range line power, 100 kHz input, without bench current and trim logic (``power_slow``)
     - at most 300 nW
     - 246.35
     -  
     -  
     - extracted
     - sign-off run of 2502eec
     - met
   * - Slow range: the trim search settles within one code of the best code (``sar_slow``)
     - at most 1 code
     - no figure
     - no figure
     - no figure
     - model
     - sign-off run of 2502eec
     - unmet (pending)
   * - Fast range: the trim search settles within one code of the best code (``sar_fast``)
     - at most 1 code
     - no figure
     - no figure
     - no figure
     - model
     - sign-off run of 2502eec
     - unmet (pending)
   * - Slow range: the model's tap-16 delay within 5% of the extracted transistors (``model_slow``)
     - at most 5 %
     - 0.461
     - 4.59
     - 2.42
     - model
     - sign-off run of 2502eec
     - met
   * - Fast range: the model's tap-16 delay within 5% of the extracted transistors (``model_fast``)
     - at most 5 %
     - 1.88
     - 3.07
     - 0.799
     - model
     - sign-off run of 2502eec
     - met
   * - Whole circuit, slow range, typical code: every tap within 5% of nominal on both edges at OUT (``function_tt``)
     - at most 5 %
     - 4.05
     -  
     -  
     - extracted
     - sign-off run of 2502eec
     - met
   * - Whole circuit at every corner: each of the 16 taps passes both edges to OUT, one clean edge each (``function``)
     - at least 32 edges
     - 32
     - 32
     - 32
     - extracted
     - sign-off run of 2502eec
     - met
   * - Self-checking bench of the trim search around the line model (``sar_bench``)
     - at most 0 failures
     - no figure
     -  
     -  
     - logic
     - sign-off run of 2502eec
     - unmet (pending)
   * - Reset test in Icarus: no output unknown after reset (``sar_reset``)
     - at most 0 outputs
     - 0
     -  
     -  
     - logic
     - sign-off run of 2502eec
     - met
   * - The trim logic through the kit's OpenROAD flow: routed with no violation (``sar_route``)
     - at most 0 violations
     - 0
     -  
     -  
     - logic
     - sign-off run of 2502eec
     - met
   * - Worst setup slack of the trim logic at the slow and fast corners with a 5% derate (``sar_setup``)
     - at least 0 ns
     - 91.66
     -  
     -  
     - logic
     - sign-off run of 2502eec
     - met
   * - Worst hold slack of the trim logic at the slow and fast corners with a 5% derate (``sar_hold``)
     - at least 0 ns
     - 0.13
     -  
     -  
     - logic
     - sign-off run of 2502eec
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
     - 246.35
     -  
     -  
     - extracted
     - sign-off run of 2502eec
     - stretch, missed
   * - Stretch: every slow-range tap within 7% of nominal before trim, typical, mid code (``untrimmed_slow``)
     - at most 7 %
     - 10.90
     -  
     -  
     - extracted
     - sign-off run of 2502eec
     - stretch, missed
   * - Stretch: every fast-range tap within 7% of nominal before trim, typical, mid code (``untrimmed_fast``)
     - at most 7 %
     - 19.30
     -  
     -  
     - extracted
     - sign-off run of 2502eec
     - stretch, missed

The unmet rows stand on the pending list (signoff/pending) as follows.

``trim_slow``
   after trim the slow range is at 4.5 % at tt (code 12), 12.1 % at ss (code 4) and 20.3 % at ff (code 31, the top of the span) on the extracted chain (runs/signoff_table.md); the best of three recorded attempts at ff was 14.4 %, before the starvers were doubled for mismatch; the cells c1 to c10 do not follow C VDD / I over the corners because their starvers' drain junctions, about as large as the node's own capacitance, share charge with the node, so the early taps run 14 to 20 % long against tap 16 at ff (F2, F7, cell_tracking); the attempts are recorded in doc/design_notes.rst

``trim_fast``
   after trim the fast range misses by 8.1 % at tt (code 9), 12.6 % at ss (code 4) and 12.6 % at ff (code 24) on the extracted chain (runs/signoff_table.md), against 7.1, 8.8 and 7.1 % before the starvers were doubled, the best of three recorded attempts; the causes are those of trim_slow, with the mux lag of R9 on top at ss

``sar_slow``
   trim_sar does not run around the Verilog-A model in d_cosim yet; the model bench prints the stand-in search's distance from the model's best code instead (standin_code_error 1, 2 and 1 at tt, ss and ff, sign-off run of e1e419a), which this row does not take

``sar_fast``
   trim_sar does not run around the Verilog-A model in d_cosim yet; the model bench prints the stand-in search's distance from the model's best code instead (standin_code_error 0 at tt, ss and ff, sign-off run of e1e419a), which this row does not take

``sar_bench``
   the sar bench runs only trim_sar's reset test; its self-checking bench around the Verilog-A model in d_cosim needs the model, which is not built yet (a testbench around a stand-in line in SystemVerilog, logic/tb_trim_sar.sv, runs in make test)

Tap error after trim
~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/trim_slow.png
   :width: 800

   Error of every tap against nominal after trim in the slow range at tt, ss, ff, both edges, from the sign-off run of 2502eec (line_slow bench, extracted). Plotted by doc/datasheet.py from runs/signoff/taps.csv.

.. figure:: plots/trim_fast.png
   :width: 800

   Error of every tap against nominal after trim in the fast range at tt, ss, ff, both edges, from the sign-off run of 2502eec (line_fast bench, extracted). Plotted by doc/datasheet.py from runs/signoff/taps.csv.

Trim codes
~~~~~~~~~~

The line benches find the code on tap 16's rising edge and measure every tap at that code with TRIMH set. The model benches print the code that puts the model's tap 16 nearest nominal on both edges (best code) and the code that the stand-in search finds on the model.

.. list-table::
   :header-rows: 1
   :widths: 10 10 20 20 20

   * - Range
     - Corner
     - Line bench (extracted)
     - Model, best code
     - Model, stand-in search
   * - slow
     - tt
     - 12
     - 12
     - 13
   * - slow
     - ss
     - 4
     - 3
     - 5
   * - slow
     - ff
     - 31
     - 27
     - 26
   * - fast
     - tt
     - 9
     - 9
     - 9
   * - fast
     - ss
     - 4
     - 4
     - 4
   * - fast
     - ff
     - 24
     - 24
     - 24

.. figure:: plots/trim_codes.png
   :width: 800

   Trim code per corner in each range from the sign-off run of 2502eec: line benches (extracted) as bars, the model benches' codes (model) beside them. Plotted by doc/datasheet.py from runs/signoff/taps.csv and runs/signoff/model.csv.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The model's tap 16 is compared with the extracted transistors at OUT at the typical code with TRIMH set (sign-off run of 2502eec, model_slow and model_fast benches).

.. list-table::
   :header-rows: 1

   * - Range
     - Corner
     - Rise, extracted (ns)
     - Rise, model (ns)
     - Fall, extracted (ns)
     - Fall, model (ns)
     - Worst error (%)
   * - slow
     - tt
     - 3887.2
     - 3905.1
     - 3828.7
     - 3817.1
     - 0.46
   * - slow
     - ss
     - 3262.4
     - 3314.4
     - 2969.7
     - 3105.9
     - 4.59
   * - slow
     - ff
     - 4969.7
     - 4849.4
     - 5119.1
     - 5082.0
     - 2.42
   * - fast
     - tt
     - 901.5
     - 918.4
     - 892.4
     - 892.5
     - 1.88
   * - fast
     - ss
     - 820.7
     - 825.5
     - 769.5
     - 793.2
     - 3.07
   * - fast
     - ff
     - 1184.9
     - 1178.6
     - 1183.1
     - 1173.6
     - 0.80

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
     - 0.01833
     - extracted
     - runs/mismatch_fast.csv (make mismatch-fast)
   * - Tap 16 falling delay, fast range, typical code, sigma over mean of 30 samples
     - none (mismatch_fall holds the slow range to 0.03)
     - 0.0242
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
     - 2
     - +0.99
     - -13.08
     - -0.82
     - -10.33
     - over 5 %
   * - ss_bcs
     - ss 1.08 V 0 C bcs
     - fast
     - 2
     - +3.64
     - -11.75
     - -0.67
     - -7.97
     - over 5 %
   * - ff_wcs
     - ff 1.32 V 70 C wcs
     - slow
     - 31
     - +25.39
     - +19.47
     - +4.67
     - +3.15
     - over 5 %, near a rail
   * - ff_wcs
     - ff 1.32 V 70 C wcs
     - fast
     - 27
     - +12.14
     - +6.45
     - +0.45
     - -0.26
     - over 5 %
   * - ff_lowv
     - ff 1.08 V 70 C bcs
     - slow
     - 13
     - +13.42
     - +9.69
     - -0.00
     - +1.90
     - over 5 %
   * - ff_lowv
     - ff 1.08 V 70 C bcs
     - fast
     - 9
     - +4.14
     - -0.96
     - -0.59
     - +0.75
     - within 5 %
   * - ss_hot
     - ss 1.08 V 70 C wcs
     - slow
     - 4
     - -0.37
     - -8.42
     - +1.03
     - -1.24
     - over 5 %
   * - ss_hot
     - ss 1.08 V 70 C wcs
     - fast
     - 2
     - +0.68
     - -5.47
     - +0.82
     - +1.09
     - over 5 %
   * - ff_cold
     - ff 1.32 V 0 C bcs
     - slow
     - 22
     - +12.82
     - +6.80
     - -0.77
     - +0.06
     - over 5 %
   * - ff_cold
     - ff 1.32 V 0 C bcs
     - fast
     - 17
     - +7.35
     - -0.36
     - +0.41
     - -0.03
     - over 5 %
   * - sf_lowv
     - sf 1.08 V 27 C typ
     - slow
     - 7
     - -2.18
     - -5.55
     - -0.55
     - -2.96
     - over 5 %
   * - sf_lowv
     - sf 1.08 V 27 C typ
     - fast
     - 3
     - +1.18
     - -5.14
     - +0.58
     - -0.16
     - over 5 %
   * - sf_highv
     - sf 1.32 V 27 C typ
     - slow
     - 21
     - +3.95
     - -0.24
     - -0.41
     - -2.36
     - within 5 %
   * - sf_highv
     - sf 1.32 V 27 C typ
     - fast
     - 16
     - +1.14
     - -4.98
     - +0.94
     - -1.33
     - within 5 %
   * - fs_lowv
     - fs 1.08 V 27 C typ
     - slow
     - 4
     - +2.88
     - -6.69
     - +0.83
     - -0.01
     - over 5 %
   * - fs_lowv
     - fs 1.08 V 27 C typ
     - fast
     - 2
     - +4.16
     - -8.11
     - -0.41
     - -0.16
     - over 5 %
   * - fs_highv
     - fs 1.32 V 27 C typ
     - slow
     - 18
     - +5.72
     - -2.97
     - -0.53
     - -0.53
     - over 5 %
   * - fs_highv
     - fs 1.32 V 27 C typ
     - fast
     - 14
     - +5.02
     - -6.04
     - +0.94
     - -0.22
     - over 5 %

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
     - 0.0147
     - 0.015
     - 0.0629
     - schematic
   * - DAC current at code 31 over code 0, slow range (dac)
     - at least 1.75
     - 1.79
     - 1.79
     - 1.79
     - schematic
   * - DAC current at the typical code over IREF, slow range (dac)
     - 1
     - 1
     - 1
     - 1
     - schematic
   * - bias_dac power, nW (dac)
     - 50 (power budget)
     - 53.2
     - 47.1
     - 56.2
     - schematic
   * - P/N current ratio of a c20 starver pair, change over 1.08 to 1.32 V, % (bias)
     - at most 2
     - 3.98
     - 4.43
     - 6.26
     - schematic
   * - c5 delay over c20 delay, slow range (cell)
     - 0.065
     - 0.064
     - 0.0594
     - 0.0886
     - schematic
   * - c5 fast-range delay over a quarter of its slow-range delay (cell)
     - 1
     - 0.846
     - 1.09
     - 0.836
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
     - 3.24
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
     - 157
     - 265
     - 141
     - schematic
   * - out_schmitt centre against VDD/2, mV (schmitt)
     - within 30
     - 5.89
     - 88.7
     - -161
     - schematic
   * - OUT rise time, ns (schmitt)
     - under 2
     - 0.238
     - 0.289
     - 0.303
     - schematic
   * - OUT fall time, ns (schmitt)
     - under 2
     - 0.58
     - 0.613
     - 0.748
     - schematic
   * - bias settling to a quarter LSB after a trim step, us (bias_step)
     - within 77 (STEP_WAIT)
     - 32.8
     - 32
     -  
     - schematic
   * - bias settling after a RANGE step, us (bias_step)
     - within 241 (SETTLE)
     - 141
     - 142
     -  
     - schematic

Layout
------

The chain is drawn by layout/chain.py as one row of cells, 317.8 um by 27.7 um. bias_dac, tap_mux and out_schmitt are not drawn yet.

.. figure:: plots/chain_layout.png
   :width: 800

   The chain as drawn by make layout from cells/chain.spice (layout view), whole and at the input end. Plotted by doc/datasheet.py from build/gds/chain.gds with the PDK's layer colours.
