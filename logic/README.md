# trim_sar

trim_sar sets the line's trim code at start-up and then gates the harvester's path through the line. It runs on
the bench clock (96.3 ns) in one clock domain. From reset it searches the slow range and then the fast range and
stores one code for each range. Once both are stored, RANGE only selects between them.

## Search

Each range is searched in two passes of a 5-bit successive approximation on tap 16, the first on its rising edge
and the second on its falling edge, and the range's code is the mean of the two, rounded down. The line's rising and
falling delays part by about 10 % at ss, so a search on one edge alone settles up to two codes from the code that
centres both edges.

Every trial sets the next bit of the code and waits for the bias to settle. In a rising trial in_line is raised with
sel_line at 15 (tap 16) and 40 clock periods are counted in the slow range or 10 in the fast range (3852 ns and 963
ns, the nominal delays of tap 16). The first stage of the tap synchroniser takes its sample at the clock edge that
ends the count, and the bit is kept while tap is still low, because a larger code gives more current and a shorter
delay. In a falling trial in_line is held high for twice the count, so that tap 16 has risen even at code 0, and the
count starts when in_line falls; the bit is kept while tap is still high. in_line then falls, and the next trial
starts only after the return wait and once tap reads low again. trimh is set once both codes are stored, and adds
the half-unit leg that centres the residual.

The first trial of each pass waits longer than the later ones, because at power-up and after the change of range
the bias lines start far from their settled values, and because the first falling trial steps the code by up to 16
units.

| parameter | default, clock periods | time |
|---|---|---|
| FIRST_WAIT | 6000 | 578 us |
| STEP_WAIT | 800 | 77 us |
| SETTLE | 3500 | 337 us |
| SLOW_COUNT | 40 | 3852 ns |
| FAST_COUNT | 10 | 963 ns |
| RETURN_WAIT | 100 | 9.6 us |

Both searches take 4 x (FIRST_WAIT + 4 x STEP_WAIT) plus twenty trials and return waits, about 39,600 periods or
3.8 ms at the defaults.

## Operation after the search

range_line follows range_ext, and trim and trimh give the stored code of that range. in_line is in_ext and out_ext
is tap, each through one gate with a registered enable, so the path adds no clock quantisation to the on-time.
sel_line follows sel_ext.

After the search, and again after every change of range_ext, the enable is held low for SETTLE periods while the
bias steps. It opens only when in_ext and tap both read low, to avoid passing a truncated pulse. A range change
that arrives during the hold restarts it. A change of range_ext closes the enable at once, so an on-time in flight
can only end early.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | bench clock, 96.3 ns |
| rst_n | in | 1 | asynchronous reset, asserted low, released through two flops |
| range_ext | in | 1 | harvester's range, synchronised |
| in_ext | in | 1 | harvester's IN, gated combinationally, synchronised for the enable |
| sel_ext | in | 4 | harvester's tap select |
| tap | in | 1 | the line's OUT, synchronised for the search |
| trim | out | 5 | trim code, registered |
| trimh | out | 1 | half-unit leg, set once both codes are stored |
| range_line | out | 1 | the line's RANGE, registered |
| in_line | out | 1 | the line's IN |
| sel_line | out | 4 | the line's SEL, 15 until both codes are stored |
| out_ext | out | 1 | harvester's OUT, low while busy |
| busy | out | 1 | high while searching or settling |
| done | out | 1 | high once both ranges are stored |

## Verification

tb_trim_sar and tb_reset run in Icarus (`iverilog -g2012`) around line_standin.sv, a behavioural stand-in of the
line whose tap 16 follows in_line after a delay proportional to 1 / (40 + code + trimh / 2). Each case sets a best
code for each range, and in tb_trim_sar the rising and falling delays are two codes apart on either side of it.
tb_sar_model runs as the top of an ngspice d_cosim instance around the Verilog-A line model (model/gyre_line.va)
with the fit of one corner, and takes the best code of each range and the tap-16 tolerance from a sweep of that
model.

| testbench | checks | figure |
|---|---|---|
| tb_trim_sar.sv | codes within one of the best in both ranges for five pairs of best codes (including 0 and 31), twenty trials a search, out_ext low and sel_line at 15 while searching, out_ext, in_line and busy held through SETTLE after each range change with in_ext running, on-time within 5 % of nominal afterwards, and a reset in the fast range's third trial that restarts the whole search | failures (make test) |
| tb_reset.sv | every input unknown before and during reset, known inputs at release, then every output checked for x or z at each of 3000 clocks with short waits, so that both searches and a range change are covered | unknown_outputs (sar bench) |
| tb_sar_model.sv | at the fits of tt, ss and ff: both stored codes within one of the model's best, twenty trials, out_ext low and sel_line at 15 while searching, the applied code, trimh and range_line after the search and after each of two range changes made while in_ext runs, out_ext and in_line held through SETTLE, both edges of tap 16 at out_ext within the model's own error over the best code and its neighbours; one run from each range_ext and one with a reset in the fast range's third trial | failures (sar bench) |

`python3 benches/sar_bench.py` runs the reset test and tb_sar_model at the three corners (the fits recorded in
runs/model_fit.txt by `make model-fit`) in build/sar_bench (or in $SIGNOFF_DIR), and prints `unknown_outputs = N`
and `failures = N`. `python3 benches/sar_reset.py --bench` runs tb_reset and tb_trim_sar alone.

## Flow

`python3 benches/sar_flow.py` runs the PDK's stock OpenROAD flow on trim_sar with flow/config.mk in build/sar_flow
and prints `route_violations`, `setup_slack_ns` and `hold_slack_ns`. The two slacks are the worst paths of the
finish report, which OpenSTA searches over the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners. Timing is
repaired after the clock tree, with the SDC read again once the clocks are propagated. The SDC sets 5 % early and
late derates, and the inputs that meet synchronisers (rst_n, range_ext, in_ext, tap) have no hold check.
