# gyre-ladder

gyre-ladder is a nanowatt tapped delay line for the inductor on-time of an energy-harvesting power-management
chip, in IHP SG13G2 with sg13_lv devices, for 1.08 to 1.32 V and 0 to 70 C. Sixteen non-inverting taps follow a
1.2 geometric progression. In the slow range tap k is 250 x 1.2^(k-1) ns (250 to 3851.8 ns). RANGE quadruples
the starving current, so the fast range runs 62.5 to 962.9 ns. A 5-bit trim of the reference mirror, with a
half-unit leg (TRIMH), takes out process, supply and temperature.

Every cell of the chain is one pair of current-starved inverters with the same starvers in both inverters,
the same inner devices and the same node capacitor, and its inner node carries a dummy mux input like its
output, so a cell's delay is set only by the width of its starving devices and a rising and a falling edge
each cross one NMOS-limited and one PMOS-limited node. The last cell before each tap is one sixth of that
tap's delay, so the selected tap's mux load changes every tap by the same fraction. The chain is drawn by
layout/chain.py and every bench of the line runs its extracted netlist.

```
 IREF (20 nA)           TRIM[4:0] TRIMH RANGE
   |                       |       |     |
 +-v-----------------------v-------v-----v-+   VCTRLP, VCTRLN
 | bias_dac                                |-----------------------+-------------------+
 | nmos reference, steered nmos legs,      |                       |                   |
 | pmos diode (VCTRLP), nmos diode (VCTRLN)|                       |                   |
 +-----------------------------------------+                       |                   |
          +------------------------------------------------+       |                   |
 IN ----->| chain                                          |<------+                   |
          | c1..c4 (52.1 ns), c5 (41.7 ns), c6 (50 ns) ... |                           |
          | c20 (642 ns), load cell                        |                           |
          +--N1..N4 (dummy inputs)----T1..T16 (N5..N20)----+                           |
                 |                      |                                              |
          +------v----------------------v-----------------+    SEL[3:0]                |
          | tap_mux                                       |<---------                  |
          | stacked one-hot level 1, 4:1 level 2,         |                            |
          | decoder of sg13g2 cells                       |                            |
          +-----------------------+-----------------------+                            |
                                  | MUXOUT                                             |
                         +--------v--------------------------+                         |
                         | out_schmitt                       |<------------------------+
                         | starved Schmitt input, inverters  |------> OUT
                         +-----------------------------------+
```

## Results

The last whole sign-off run was `.ci/run` on a clean clone of commit 5cdc984, with the chain extracted from its
layout (fingers merged) and the other blocks as schematics. It ended SIGNOFF OPEN after 2411 s and 246 minutes
of CPU on 8 cores with no other simulation on the machine, and its figures are
recorded in runs/signoff/ (`make record`) and tabled with their views in doc/datasheet.rst (`make datasheet`). `signoff run signoff/chain.toml` passed: DRC, LVS, extraction, the planted
layout fault and chain_steps at tt, ss and ff. Every row that the whole line misses is on the pending list, and
all four planted faults of signoff/gyre_ladder.toml were caught.

| planted fault | patch | caught by |
|---|---|---|
| a VCTRLN gate line of the NMOS starver rows cut halfway along the chain | tests/faults/cut_vctrln.patch | LVS (chain.toml) |
| out_schmitt's input starvers tied to the rails | tests/faults/schmitt_unstarved.patch | power_slow |
| TRIM4's leg drawn at the size of TRIM3's, which the model, with the design's binary weights, does not follow | tests/faults/dac_trim4_half.patch | model_slow (ff) |
| trimh left out of trim_sar's reset | tests/faults/sar_trimh_unreset.patch | sar_reset |
| the falling trials of the search read tap 16 with the rising trials' polarity | tests/faults/sar_fall_polarity.patch | sar_bench |

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| function_tt, every tap at OUT, typical code | 5 % | 3.4 % | | |
| function, clean edges at OUT | 32 | 32 | 32 | 32 |
| step_slow, before trim | 12 to 28 % | 19.5 to 21.3 % | 18.7 to 23.7 % | 17.2 to 20.0 % |
| step_fast, before trim | 12 to 28 % | 19.1 to 22.3 % | 18.4 to 27.9 % | 17.9 to 20.4 % |
| mismatch of tap 16, sigma over mean, 30 samples | 3 % | 1.97 % rise, 2.76 % fall | | |
| line power, 100 kHz | 300 nW | 245 nW | | |
| bias_loop_margin, reference loop's phase margin, worse range | 45 degrees | 59.1 degrees | 59.8 degrees | 61.3 degrees |
| trim_slow, after trim (pending) | 5 % | 3.9 % (code 12) | 7.0 % (code 1) | 22.5 % (code 30) |
| trim_fast, after trim (pending) | 5 % | 6.0 % (code 8) | 12.8 % (code 1) | 12.8 % (code 24) |
| untrimmed at the mid code (stretch) | 7 % | 10.4 % slow, 19.2 % fast | | |
| model_slow, model's tap 16 against the extracted transistors | 5 % | 0.39 % | 3.83 % | 3.67 % |
| model_fast, the same in the fast range | 5 % | 1.76 % | 3.02 % | 0.97 % |
| sar_slow, trim_sar around the model, codes from the model's best | 1 | 0 | 0 | 1 |
| sar_fast, the same in the fast range | 1 | 1 | 0 | 0 |
| sar_bench, failures around the models of tt, ss and ff | 0 | 0 | | |
| sar_reset, unknown outputs after reset (Icarus) | 0 | 0 | | |
| sar_route, sar_setup, sar_hold (OpenROAD flow, slow and fast, 5 % derate) | 0, 0 ns, 0 ns | 0 violations, 91.67 ns, 0.13 ns | | |

Every bench feeds IREF with 20 nA in parallel with 1 GOhm to VSS and 1 pF, and function_tt holds at the typical
code with that source. With the full 20 nA into the pin the typical code leaves tap 1's falling edge outside
5 %, which the search takes out.

The power bench feeds each block from its own supply: at tt bias_dac draws 53.1 nW, the chain 139.6 nW, tap_mux
3.2 nW and out_schmitt 49.7 nW, 245.5 nW in all (power bench of the recorded run).

The model rows take the worse of two comparisons at each corner, at the code at which the model is fitted (12)
and at the code that trim_sar settles on around the model. The sar bench runs trim_sar's self-checking testbench
around the models fitted at tt, ss and ff (runs/model_fit.txt, `make model-fit`). The mismatch bench in the fast
range (`make mismatch-fast`) gives 1.83 % (rise) and 2.42 % (fall) (runs/mismatch_fast.csv). The crossings are in
runs/crossings.csv (`make crossings`, extracted chain), the reference loop's gain in runs/bias_loop.csv (`make
bias-loop`) and trim_sar around the transistor line from a cold start and through a range step in
runs/sar_cold_start.csv and runs/range_step.csv (`make cold-start`, `make range-step`). From a cold start trim_sar
stores the settled line's codes at tt and ff, and at ss ngspice stopped 2.93 ms into the search. After a change of
range_ext out_ext stays low for the 337 us hold and passes no truncated pulse at tt and ff, and at ss the
range-step run stopped in ngspice.

## Use

Set-up and the main job, the whole line at tt in the slow range with the stand-in trim search:

    make sim

`make sim CORNER=tt|ss|ff RANGE=slow|fast TRIM=auto|0..31` prints each tap's rising and falling delay against
nominal with the code used. A fixed code runs with TRIMH set, as after a search. `make trim CORNER=ff` prints the
code that the search picks. `make review` runs the design benches into runs/review.csv (`python3 benches/review.py --bench NAME` runs one
and keeps the others' rows), `make tracking` measures c1, c5, c6, c10 and c15 against c20 at the corners and
crossings in both ranges, with real starvers and with ideal copies of them, into runs/tracking.csv, `make
tracking-variants` runs the cell variants of benches/tracking_variants.py on copies of the cells into
runs/tracking_variants.csv, `python3 benches/tap_runs.py` runs the 96 tap runs at tt, ss and ff in both ranges on
the extracted chain into runs/tap_runs.csv, `python3 benches/shunt.py` runs tap 16 at ss with the sign-off set-up
against the same with rshunt=1e12, with trapezoidal integration, with reltol 1e-5 and on the flat netlist, and the
model of runs/model_fit.txt, into runs/shunt.csv, `make crossings` runs the
search and taps 1 and 16 in both ranges at the crossings on the extracted chain into runs/crossings.csv, and `make fit` refits the
chain widths at tt on the extracted chain. `make model-check CORNER=tt RANGE=slow` compiles the model and compares it with the extracted transistors at one
corner. `make model-fit` records the model's fit at tt, ss and ff in both ranges
(runs/model_fit.txt) for the sar bench. `make mismatch-fast` runs the mismatch bench once in the fast range
into runs/mismatch_fast.csv. `make record COMMIT=...` copies the figures of the last whole sign-off run into
runs/signoff/, and `make datasheet` writes doc/datasheet.rst and its plots in doc/plots/ from runs/. `make layout` draws build/gds/chain.gds and checks LU.b and the wide-metal spacing
rules with layout/rules.py, `make extract` extracts it and merges its fingers, and `make pex` prints each net's
wiring capacitance.

Tests, the sign-off run and the pending list:

    make check

`make test` runs the pytest suite alone. `make check` draws and extracts the chain, then runs `signoff run
signoff/chain.toml` (DRC, LVS, extraction and the chain_taps bench of the drawn chain) and `signoff run
signoff/gyre_ladder.toml` (the whole line, with the chain extracted). `.ci/run` installs what it uses, runs
`make check` and prints the pending list, its duration and the CPU time of every process it ran, with one
ngspice process for each run that signoff starts side by side.

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, with the kit's compiled PSP models |
| IHP SG13G2 PDK under PDK_ROOT | sg13_lv devices, cap_cmim, sg13g2 standard cells, KLayout PCells and decks |
| KLayout with its Python module | `make layout` draws build/gds/chain.gds, layout/rules.py checks it |
| signoff | the project's sign-off, `signoff run signoff/chain.toml` and `signoff run signoff/gyre_ladder.toml`, with the DRC, LVS (Magic, netgen) and extraction it runs |
| Python 3.11 with numpy and pytest | measurement package `ladder`, benches, tests |
| OpenVAF | compiles model/gyre_line.va for ngspice (model benches, `make model-check`) |
| Icarus Verilog (iverilog, vvp) | trim_sar's reset test, its testbenches, and trim_sar inside ngspice through d_cosim (ivlng) around the line model |
| matplotlib | the datasheet's plots (`make datasheet`) |
| Yosys with read_slang, OpenROAD and the stock OpenROAD flow under FLOW_HOME | trim_sar through the kit's flow at the slow and fast corners (sar_flow bench) |

numpy, pytest and matplotlib are installed from PyPI by `.ci/run`. Only a last line of SIGNOFF PASS from `signoff run` is
signed off. SIGNOFF OPEN means that every failing item is on the pending list, which is not a sign-off.

## Blocks

| block | file | ports, in SPICE order |
|---|---|---|
| gyre_ladder | cells/gyre_ladder.spice | IN OUT SEL3 SEL2 SEL1 SEL0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMH RANGE IREF VDD VSS |
| bias_dac | cells/bias_dac.spice | IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMH RANGE VCTRLP VCTRLN VDD VSS |
| chain | cells/chain.spice | IN N1 ... N20 VCTRLP VCTRLN VDD VSS |
| tap_mux | cells/tap_mux.spice | N1 ... N20 SEL3 SEL2 SEL1 SEL0 MUXOUT VDD VSS |
| out_schmitt | cells/out_schmitt.spice | MUXOUT OUT VCTRLP VCTRLN VDD VSS |
| gyre_line | model/gyre_line.va | in out trim4 trim3 trim2 trim1 trim0 trimh range vdd vss |
| trim_sar | logic/trim_sar.sv | clk rst_n range_ext in_ext sel_ext[3:0] tap trim[4:0] trimh range_line in_line sel_line[3:0] out_ext busy done |

trim_sar searches both ranges from reset and then gates the harvester's path through the line (logic/README.md).
Its flow is in logic/flow/ and runs by benches/sar_flow.py.

gyre_line is the line from IN to OUT with tap 16 selected, for simulation in place of the transistors. Each node
follows C dv/dt = I tanh((v_in - v_th) / v_w) with soft rail limits, I follows the code, TRIMH and RANGE with a
first-order bias lag, the last node carries the selected path's extra capacitance, and OUT switches at the
Schmitt's two trip points, which move with the count. benches/model_line.py fits it at each corner and in each
range from the transistors' c10 and c19 delays, the last nodes' slopes and runs of the Schmitt alone at the fitted
code and at codes 0 and 31. It compares the model's tap 16 with the transistors' at OUT at the fitted code and at the
code that trim_sar settles on around the model in d_cosim, and prints that code's distance from the best code of a
sweep of the model (code_error). The fast range's own fit can be given to the same model as NAME_fast parameters,
which `make model-fit` records for both ranges at tt, ss and ff in runs/model_fit.txt, and the sar bench runs
trim_sar's self-checking testbench around those three models.

The DAC is an NMOS mirror of stacked units fed by the bench current, which flows into IREF. A unit carries
about 0.39 nA, which at ff 70 C is far below saturation, so a minimum NMOS follower from IREF drives the unit
gates and lifts the reference drains clear of them (doc/design_notes.rst). I_dac is
IREF (40 + code + TRIMH/2) / 52 in the slow range and four times that in the fast range, where 39 of the 52
reference units are steered to VDD. The typical code is 12 in both ranges.

The starving widths in cells/chain.spice are fitted by benches/fit_chain.py at tt with the typical code, at OUT,
on the extracted chain, drawing and extracting it again every round (runs/fit.txt, the last three rounds at
--scale-power 0.7). The script copies the c20 and c5 sizes into the cell and leakage benches.

`make extract` draws the chain, has `signoff extract` write Magic's netlist (build/extracted/chain.spice, one
transistor per finger) and merges each device's parallel fingers into one transistor with m
(layout/merge_fingers.py, build/extracted/chain_merged.spice). The kit's MOS subcircuits pass m to the model as a
multiplier and scale its mismatch by the square root of m. signoff/gyre_ladder.toml simulates the merged netlist,
which has about a quarter of the transistors; signoff/chain.toml judges the chain on Magic's own.

The typical codes are in benches/typical_code.inc, and benches/function.sp is generated by benches/gen_function.py.

The design review of the plan, with each finding's run and figure, is doc/design_review.rst.
