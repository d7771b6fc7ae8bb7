Design notes
============

Each entry is a failure met while the line was designed, with its cause and the fix that was kept,
in the order met. An entry that a later design replaced says so. Figures are schematic simulations in
ngspice 45 at the corner named, unless an entry names the extracted chain.

NMOS mirror DAC out of saturation
---------------------------------

The DAC was first drawn as an NMOS mirror, as the specification describes it. With N0 + c_typ = 52
units sharing 20 nA, one unit carries 0.39 nA, and at ff 1.32 V 70 C the NMOS reference diode settles
at VGS = 19 mV. A diode at that gate voltage is not in saturation, so the leg currents follow their
drain voltages and the trim ratio is lost.

The first cut used a PMOS mirror instead, which drew the bench current out of IREF. The NMOS mirror was
restored later, with a follower that lifts the reference drains (see NMOS mirror restored).

Long starving devices
---------------------

Starving devices of L = 8 um made the cells fast out of proportion to their current. A c5-sized
cell at 15.4 times the c20 current ran as if its node held 0.8 fF instead of 13.6 fF, because the
channel charge of the long starver dumps onto the switching node, and that charge does not scale with
the bias. Every starver is L = 1 um.

NMOS finger width
-----------------

In this kit an NMOS of one 8 um finger carries 2.1 times the current of eight 1 um fingers of the same
length and total width, while the PMOS is flat. Every NMOS starver and bias diode is therefore made of
fingers near 0.5 um, so that widths scale the current in proportion.

Cell widths from 1/I scaling
----------------------------

Sizing each cell by 1/I from the c20 cell left the high-current cells slow: c1 to c5 came out at 0.45 to
0.57 of the intended current, because the large cells are no longer in weak inversion and their
starvers see less drain voltage than the bias diodes. The widths are fitted instead, at OUT, at tt,
with the typical code, by benches/fit_chain.py, which rewrites the cell lines of cells/chain.spice.

The first fit scaled each tap's cells by the error of that tap's increment over the tap before. It
oscillated, with single taps jumping by 5 to 7 % from one round to the next, because a tap's increment
at OUT holds its own cell and the mux and Schmitt delay after it, and that path delay follows the
last cell's edge rate (72 ns of the 432 ns of tap 4). Full steps on the increment overshot by about
1.9 times. The fit now reads the chain nodes before and after each tap's own cells in the same run,
aims every tap at its nominal from where the cells before it are expected to move, and damps the
step. The widths were fitted at the typical code 19 in two rounds (runs/fit.txt). The second round
measured every tap within 2.4 % on both edges, and the step it computed was written into the cell
lines, so runs/fit.txt does not hold a run of the widths now in cells/chain.spice. The line bench at tt
measures them within 1.8 % after trim.

Bias diodes against the starvers
--------------------------------

This entry describes the first cut's diodes, which the NMOS mirror replaced (see Bias diodes matched to
narrow starvers).

The NMOS and PMOS diodes carry I_dac at their own gate voltage, while each starver sits at a larger
drain voltage and, through DIBL at L = 1 um, carries 1.5 to 1.85 times its width ratio. The diodes are
therefore twice the c20 starvers.

Schmitt feedback bulks
----------------------

The first out_schmitt had its feedback devices' bulks on the wrong rails, which forward-biased their
junctions and drew 350 nA of static current at tt. Each device has its well on its own rail.

Schmitt trip points
-------------------

This entry describes the first cut's Schmitt, which trip points from the balance of two input stacks
replaced (see Schmitt trip points from device ratios).

In the starved Schmitt the trip points are set by the fight of the two starved currents, not by the
input devices. With equal PMOS and NMOS starving currents both thresholds sat high (1.09 V rising,
0.71 V falling at tt). The PMOS starver was made weaker, at 0.625 of the NMOS starver's width ratio, and
the feedback devices 4 um long. The stacked bias diodes (see Mismatch runs and the bias diodes) then
raised VCTRLP by 17 mV, and the centre fell to -271 mV at tt, because the PMOS starved current dropped
by about 1.6 times against the NMOS one. The PMOS starver is now 47 um (from 25 um). At tt, ss and ff
the hysteresis is 140, 244 and 96 mV and the centre is +17, +56 and -55 mV from VDD/2 (schmitt bench,
runs/review.csv). The ss hysteresis and the centres at ss and ff are outside the plan's 60 to 140 mV
and 30 mV, because the balance of two exponential currents moves with the corner.

Bias drift with activity
------------------------

Every switching cell kicks VCTRLP and VCTRLN through the starvers' overlap capacitance. A tap-16 run at
tt moved VCTRLN by 5.9 mV peak to peak, several percent of the starving current. A 1 pF kit capacitor on
each line was tried first. It cut the kick to 2.6 mV, but tap 1 became slower (+55 % instead of +47 % at
code 12, before the widths were fitted), and the capacitors were left out.

The function deck then showed the cost of leaving them out. With the widths fitted on one edge pair per
run, taps 4 to 9 came out +4 to +7 % late at tt when every tap ran in one transient, because the kicks
are rectified by the exponential diodes and the bias drifts down with the number of edges in flight
(VCTRLN fell by 2.4 mV over six taps). Tap 6 run alone was within 0.2 % of nominal. With 1 pF on each
line the same sequence left tap 6 2.5 to 3.7 % later than alone, and with 3 pF within 1.1 %. Both lines
now carry about 3 pF of cap_cmim, VCTRLN to VSS and VCTRLP to VDD, and the widths were fitted again with
them in place. The lines then settle more slowly after a trim step (bias_step bench, runs/review.csv).

Simulation time
---------------

A Newton iteration of the whole line costs about 4 ms of CPU, nearly all of it in the PSP device
evaluation, so a run's time follows its number of time points. With `tran 1n` the line cost 18 s of CPU
per simulated microsecond, because the step limit held through the long quiet spans between edges.

Each tap's run now limits its step to its nominal delay over 200, at most 10 ns, and ends as soon as OUT
has fallen, by an ngspice `stop when` on OUT below a tenth of VDD after IN fell. Against a limit of one
800th, taps 1, 8 and 16 at tt moved by under 0.3 % at half the CPU time or less. A run that has no falling
OUT edge two nominal delays after IN fell fails, and so does one whose rising OUT edge comes after IN has
fallen. The first cut instead ran a tap again at twice the length when an edge was missing, which at ff
doubled the longest runs. A search trial ends at the nominal delay or at the rising OUT edge, whichever
comes first. The function, power and mismatch decks use a 5 ns limit.

A line bench runs its 37 transients one after another, so that the number of runs that signoff starts
side by side is also the number of ngspice processes. Each line bench then takes 8 to 9 minutes of CPU
at each corner and range (signoff sim of line_slow and line_fast at tt, ss and ff, six at once on 8 cores).
The whole of .ci/run on a clean clone then took 860 s on 8 cores and 90 minutes of CPU, against 1430 to
1807 s for the first cut.

Mismatch runs and the bias diodes
---------------------------------

The stacked diodes of this entry belong to the first cut's PMOS mirror. The NMOS mirror keeps the idea
of stacked rows of the starvers' length and finger width.

The first 30-sample mismatch run gave a tap-16 sigma over mean of 10.9 % (rise) and 10.2 % (fall). Two
samples had failed their operating point, and ngspice had fallen back to a transient start. One of them
gave 1813 ns, because the bias lines were still far from their settled values when IN rose, and the
other gave no figure. Without those two the spread was near 2 %. The line decks now give ngspice a
starting guess for VCTRLN and VCTRLP (benches/fixture.inc), with which both failing draws converge, and
the project's own benches fail any run whose log shows the fallback.

The same run showed that the bias chain was sized for ratio and not for matching. The NMOS diode, its
copy into the PMOS branch and the PMOS diode were single devices of 2 to 4 um2. In weak inversion their
offset of 1.1 to 2.8 mV moves the current of every cell together by 3 to 8 %. Each is now a stack of
ten units of the starvers' 1 um length and finger width (200 um2 NMOS, 400 um2 PMOS), with the w/l of the
old device, which brings their offset to about 0.3 mV (NMOS) and 0.1 mV (PMOS). A run with mismatch on
the bias_dac devices alone gave 1.3 % over six seeds, before the chain was fitted again.

Time step too small on IREF
---------------------------

Runs stopped now and then with "timestep too small" on node iref, on different taps and corners as the
circuit changed, and in the last sign-off runs of the first cut the function deck stopped at every corner
(at 16.49 us at tt) and one mismatch sample at 5.10 us. Tighter absolute tolerances, a 1e13 Ohm shunt
on every node, a higher transient iteration limit, gmin=1e-13, gear and a finer step limit each moved
the stop and did not remove it.

The stop is a Newton failure about 0.6 to 0.8 ns into a 2 ns edge of a bench source that drives a kit
buffer (IN, a SEL bit or a TRIM bit). 16.49 us in the function deck is a SEL0 edge, not an IN edge. After
the breakpoint at the start of the ramp ngspice steps 0.2 ns, then 0.4 ns, then tries 0.8 ns, which spans
the buffer's whole switch. Newton diverges on that step and on every retry down to a step of 6e-21 s,
and with `set ngdebug` the iterate reads "node iref is nan". The node named is only the first device
node of the netlist. With the buffers listed first the same stop names the buffer's inner node.

Every edge of a bench source is now drawn as eight straight pieces, a PWL corner every 0.25 ns on the
same line (ladder/schedule.py for the function deck and the line benches, written out in the other
decks and in the alter lines of the bias_step bench). The waveform and the circuit are unchanged. gmin is
back at its default, and the line benches no longer run a stopped tap again with gear or a finer step,
so a stop is a failure. With the split the function deck runs at tt, ss and ff, and the six line benches,
the power bench and the 30 mismatch samples run without a stop.

A step of 77 ns, at a step limit of tap 16's delay over 50, stopped the same way at the output edge, so
the step limit of the tap runs is capped at 10 ns.

The integration method was chosen on the first 4 us of the function deck, against gear at reltol 1e-5.

.. list-table::
   :header-rows: 1

   * - integration
     - CPU, s
     - worst delay difference, first three taps
   * - gear, reltol 1e-3
     - stopped
     -
   * - gear, reltol 1e-3, trtol 3
     - 32
     - 1.4 %
   * - trapezoidal, reltol 1e-3
     - 28
     - 1.8 %
   * - trapezoidal, reltol 1e-4
     - 39
     - 0.6 %
   * - gear, reltol 1e-4
     - 54
     - 0.7 %

The benches and the sign-off configuration use trapezoidal integration at reltol 1e-4 with itl4=100.

ngspice integration method
--------------------------

ngspice 45 ignores `.option gear`, so the benches and the sign-off configuration set the method as `method=`.

Starver drain charge in the high-current cells
----------------------------------------------

A starver sits at the supply, and its drain node, between it and the inner devices, charges to the rail
while the cell is idle. When the inner devices turn on, that charge is shared with the switching node at
once, so part of the node's swing does not follow the bias. The node's own capacitance is fixed, while the
starver's drain junction and overlap grow with its width, so the share grows with the cell current. In
the first cut the c5 starvers (17 to 37 um) held more charge on their drains than the node itself, and
the share depends on the drain voltage during the edge, which follows VDD and the inner devices'
threshold rather than the bias. That is why tt fell outside ss to ff in the first cut's cell bench (F7:
c5 fast over c20 slow -36.5 % at tt, +7.2 % at ss, +4.0 % at ff against the design ratio), and why the
early taps ran long at ff and short at ss after a trim on tap 16 (F2).

The share was cut by narrowing the unit starver from 2 um (NMOS) and 4 um (PMOS) to one 0.5 um x 1 um
finger each, which carries the c20 current of about 20 nA. The c1 to c5 starvers are then 9 to 12 um.
Their offset is larger, but a 0.5 um x 1 um PMOS has 3.1 mV of threshold spread, and the mismatch row is
judged on tap 16, where the narrow c20 cell weighs a sixth. The share is still not small: the cell bench
(runs/review.csv) gives c5 over c20 in the slow range and c5 fast over c5 slow at tt, ss and ff, and the
line benches show what is left after trim. Putting the starvers at the output side of the inner devices
was tried and dropped, because a drop of a few millivolts across an inner device then changes the
starver current exponentially.

Equal starvers in both inverters
--------------------------------

The first cut's fit gave the two inverters of a cell different PMOS widths, and only y carried a mux
input. Every cell now has the same starvers in both inverters and an off dummy on x equal to the mux
input on y, so a rising and a falling edge each cross one NMOS-limited and one PMOS-limited node of equal
capacitance. On the extracted chain at tt, tap 15's node N19 rose 1.2 % earlier than it fell (fit run),
and with the Schmitt below every tap was within 1 % of its other edge at OUT before the fit. The fit
(benches/fit_chain.py) now scales both starvers of a cell together, by one factor a tap.

NMOS mirror restored
--------------------

The cascoded NMOS mirror of the plan, with the upper gates on a separate cascode line, failed at ff
70 C. A unit of 0.15 um x 10 um at 0.39 nA sits at 11 mV of gate voltage, IREF stayed at 12 to 29 mV, and
the upper reference device could not saturate, so the legs carried 1.8 to 4.4 times the reference
current. Twenty segments in series raised IREF only to 0.09 V, and a level-shift diode between IREF and
the gates gave +57 % DAC gain at ff.

The reference now drives the unit gates through a minimum NMOS follower from IREF, one gate voltage
below it, which lifts the reference drains clear of the gates at every corner and supplies the gates'
tunnelling current from VDD (about 1 pA/um2 at 0.2 V, 6 % of the bench current on 3100 um2 of unit
gate). IREF and the follower form a loop, which overshot 60 % at tt without a capacitor on IREF. With
5 pF it overshoots 10.6 % at tt and 9.8 % at ss for a 1 nA step of bench current (bias_step bench), and
a RANGE step now settles in 139 us at tt against 60 us before. The loop is not in the plan, and its
stability is recorded in doc/design_review.rst and signoff/pending. At code 31 with TRIMH the dump carried
no current and the operating point at ss fell back to a transient start, so one unit always feeds the
dump. Seven sg13g2_inv_1 on the trim bits leaked 7.8 nA at tt, so the steering uses no inverters.

Bias diodes matched to narrow starvers
--------------------------------------

With the narrow unit starver, the NMOS diode is sixteen stacked 6.48 um x 1 um rows (w/l 0.405 at half
of I_dac) and the PMOS diode eight stacked 4 um x 1 um rows (w/l 0.5), each of the starvers' finger
width and length. Against a starver with its drain at half the supply, the P/N ratio is within 1.5 % of
5 to 6 % of 1 at tt and ss, but 18 % off at ff 1.32 V 70 C, and it moves about 4 % over 1.08 to 1.32 V
at every corner (bias bench). At ff the NMOS diode sits near one thermal voltage of gate voltage, below
saturation, while the starver is saturated. A diode cannot hold its drain above its gate without a loop,
and a follower-lifted NMOS diode, which brought the ratio within 1.4 % at ff, was left out because VCTRLN
would then slew on a nanoampere follower current. The error shows only on the selected tap's last node
and in the Schmitt, because every cell's two edges cancel it.

Schmitt trip points from device ratios
--------------------------------------

The first cut's trip points were a fight of the two starved currents, and moved hundreds of millivolts
with the P/N ratio (centre +195 mV at tt with the narrow bias, and -103 mV with 40 % less PMOS starver
width). Trip points from the balance of two input stacks, with starvers wide enough not to limit at the
trip, follow VDD/2 instead. Seven-high minimum-length stacks with a switched short met every Schmitt
budget, and shallow stacks (a PMOS 0.45 um x 0.26 um over 0.45 um x 0.95 um, three 0.15 um x 0.13 um
NMOS, a short across the lower part of the side that must win next, starvers of 61 PMOS and 96 NMOS c20
units) gave 96.9, 58.7 and 115.3 mV of hysteresis and -4.3, +29.1 and -24.9 mV of centre at tt, ss and
ff. Both stopped ngspice with "timestep too small" at the OUT edge in 1 to 2 of every 16 tap runs, under
trapezoidal and under gear integration, because the stacks let y crawl through the restoring inverter's
threshold and then swing rail to rail within one step. An unstarved or starved second stage, and
all-long two-device stacks, were tried and dropped (too slow, too much power, or a centre of -46 mV).

The fight Schmitt, which never stopped the simulator, stays, with its PMOS starver cut to 3.92 um so that
the centre is +8 mV at tt. Its hysteresis is 158 mV at tt, 269 mV at ss and 134 mV at ff, and its centre
+88 mV at ss and +25 mV at ff (schmitt bench), outside the 60 to 140 mV and 30 mV of the plan at ss.

Simulator stops at internal edges
---------------------------------

After the bench edges were split, the whole line still stopped now and then with "timestep too small" on
node iref, now at internal edges: the Schmitt's output edge, and once during the c1 to c5 edge while
v(in) alternated by +-8 uV from one step to the next, which is the ringing of trapezoidal integration on
the buffer's output node. On the same sixteen tap runs at tt (extracted chain, code 12) trapezoidal
integration stopped 1 of 16 with the fight Schmitt, gear stopped none with it and 3 of 16 with the
seven-high stack Schmitt, and backward Euler stopped none but took 3.5 times the CPU. Gear with a 1e12
Ohm shunt on every node stopped none of 32 runs with the shallow-stack Schmitt, but the fit then stopped
2 of 32 more runs with it, and none of 32 with the fight Schmitt. The shunt was later taken out again, because
it moved the delays (Shunt on every node). The benches and both sign-off configurations use gear, reltol
1e-4 and itl4=100. No run is repeated with other settings, so a stop is still a failure.

First layout's wiring
---------------------

The first drawn chain put the starvers beside the inner devices in one row, and the x and y nodes crossed
the starvers. Each tap node carried 9 to 14 fF of wiring, as much as its own capacitance (make pex). The
chain was redrawn with each cell's inner devices and MIMs in a compact core on one track and the
starvers folded in rows above (PMOS) and below (NMOS), their drains joined on one strap a row. The tap
and x nodes now carry 2.5 to 3.0 fF, and the area fell from 16056 um2 to about 6500 um2. The starver
drain nodes of the widest cells carry up to 5.7 fF, which adds to the drain charge above.

Bias guess at other corners
---------------------------

The line decks gave ngspice a starting guess for VCTRLN, VCTRLP and IREF from tt. With the NMOS mirror
the bias sits elsewhere at ss (IREF 0.68 V against 0.45 V), and in a sign-off run that guess made the
operating point fail for one line-bench run at ss (tap 7 at code 16) and for one mismatch sample at tt.
Without the guess both converged by gmin stepping, and so did four other mismatch samples tried alone. The
guess is gone from benches/fixture.inc. The chain_taps deck, which has no mux or Schmitt, keeps one,
because without it its operating point failed at ss.

Input held high for two nominal delays
--------------------------------------

At ff the mid code made tap 1 longer than the 1.4 nominal delays for which IN stayed high, so OUT never
rose (sign-off run of the redesigned line). IN now stays high for two nominal delays in every bench, from
one definition in ladder/schedule.py. In the next sign-off run the function deck lost tap 16's falling
edge at ff, so the span after IN falls grew from 1.3 to 1.6 nominal delays of the next tap, and the deck at
ff then passed all 32 edges (signoff sim). The function deck now spans 86.4 us instead of 65.6 us.

Tracking after the redesign
---------------------------

Two attempts at the trim rows are on record. The first cut (sign-off run of commit 3766d29, schematic)
left 16.3 % at ss and 34.2 % at ff in the slow range and 25.7 % and 17.8 % in the fast range. The
redesign above (sign-off run of commit 8acbc26, chain extracted) left 7.1 %, 8.8 % and 7.1 % in the fast
range at tt, ss and ff and 5.1 % in the slow range at tt, and its slow-range bench ran past the 30 minute
limit at ss and ff, so those two have no figure. The fast range misses even at tt, where the chain was
fitted in the slow range, because the drain charge of c1 to c5 is a larger share at four times the
current. The same run measured tap 16's mismatch at 3.36 % (rise) and 3.39 % (fall), against 2.2 % for
the first cut: the narrow starvers and the smaller PMOS bias diode and copy (32 um2 and 16 um2) both add
spread. The PMOS diode and its copy were then enlarged to 128 um2 and 64 um2 at the same w/l, and a
30-sample run of the mismatch bench at tt (signoff sim, extracted chain) gave 3.09 % (rise) and 3.82 %
(fall), so the narrow starvers of the slow cells, not the diodes, hold most of the spread.

Mismatch by block
-----------------

To find what holds tap 16's spread, the mismatch bench's netlist (extracted chain, tt, slow range,
typical code) was run with the kit's mismatch on one group of devices at a time, the others given
mm_ok=0, 16 seeds each (build/mm_split, not kept). Sigma over mean, rise and fall:

========================================  ===========  ===========
devices with mismatch                     rise         fall
========================================  ===========  ===========
chain starvers of c6 to c20               2.27 %       2.27 %
chain starvers of c1 to c5                0.07 %       0.06 %
chain inner devices                       0.27 %       0.33 %
bias_dac                                  1.06 %       0.84 %
tap_mux, out_schmitt and the input cells  1.16 %       1.21 %
out_schmitt alone (8 seeds)               0.88 %       0.88 %
========================================  ===========  ===========

The slow cells' starvers hold most of it: an NMOS finger of 0.5 um x 1 um has 5.5 mV of threshold
spread in the kit's model, about 16 % of its current in weak inversion. Starver length stays near 1 um
(Corner tracking), so the area grows in width: every starver and both bias diodes now have two 0.5 um
fingers per c20 current instead of one, which keeps each device's current density and the diodes' match
to the starvers, and halves the starvers' share of the variance. out_schmitt's starvers doubled with them,
so its currents and trip points stay where they were. The price is in the early cells: their starvers'
drain junctions, now about as large as the node's own capacitance, share charge with the node, and the
first fitting round after the change found tap 1 20 % short.

Merged fingers
--------------

Magic writes one transistor per finger, 1106 in the chain before the starvers were doubled and 1756
after. layout/merge_fingers.py joins fingers with the same terminals, sizes and junctions into one
transistor with m, which the kit's subcircuit passes to the model as a multiplier (22 separate NMOS
fingers against one of m=22: the same drain current and drain capacitance in ngspice, where one device of
ng=22 with the summed junctions had 24 % less drain capacitance). A merged transistor takes one mismatch
draw with the spread of its m fingers together, as one device of that width would, and every starver,
diode and inner device keeps a draw of its own. The line then
simulated 1.65 times faster, and the sign-off benches of the whole line simulate the merged netlist. Tap 16
first came out 1.3 % longer on it than on the flat netlist, which was the shunt that the benches then carried
on every node, the devices' internal nodes included (Shunt on every node). Without the shunt the two netlists
agree within 0.06 % on tap 16 at ss in both ranges (benches/shunt.py, runs/shunt.csv).

After the starvers were doubled the chain was fitted again on the extracted chain (runs/fit.txt). The
fit's usual step overshot, from -20 % at tap 1 to +23 % and back, because the early cells' delay now
follows their width at about the -1.3 power, so the last three rounds ran at --scale-power 0.7; its last
two rounds gave the same widths, with every tap within +2.8 % (rise) and -4.5 % (fall) of nominal at tt.
On those widths (signoff sim, extracted chain, 30 seeds at tt with the typical code) tap 16's mismatch is
1.97 % (rise) and 2.76 % (fall) in the slow range and 1.83 % and 2.42 % in the fast range
(runs/mismatch_fast.csv). The fall is the larger because N20 also carries the selected mux path, so
c20's second, NMOS-limited node weighs more in the falling edge, and an NMOS finger has 1.8 times the
PMOS finger's threshold spread.

The corners lost by it. The sign-off run of commit 7636b51 gave 4.5, 12.1 and 20.3 % after trim in the slow
range at tt, ss and ff (codes 12, 4 and 31) and 8.1, 12.6 and 12.6 % in the fast range (codes 9, 4 and 24),
against 14.4 % and 7.1 % at ff before. This is the third recorded state of the trim rows, and the second
remains their best. At ff the trimmed
slow range has tap 16 on nominal and tap 1 20 % long (rise), and the error falls smoothly along the line:
the cells with the widest starvers are the slowest against tt, as when the drain junctions' charge, now
about as large as the node's own, is smaller at ff. The bias improved: the P/N ratio of a c20 starver
pair is 0.996, 1.001 and 0.969 of ideal at tt, ss and ff (bias bench), against 1.009, 1.016 and 1.138.

Two ways to give the slow cells area without widening the early ones were checked at the device level,
an NMOS of 0.5 um x 1 um against one of twice the width and length, and against a stack of two 1 um x 1 um
devices, at 0.2 V of gate voltage, 0.6 V of drain, tt, ss, ff, sf and fs at 0 and 70 C. The long device
carried 1.16 to 2.93 times the reference current and the stack 0.74 to 0.87 times it (1 in both is the
ideal), so neither tracks the 1 um diodes within the percent the trim needs, and every starver keeps one
finger geometry.

Crossings on the redesign
-------------------------

make crossings ran the search and taps 1 and 16 in both ranges at the nine crossings on the extracted
chain with its fingers merged (runs/crossings.csv). Every run gave a value. In the slow range ff 1.32 V
70 C with wcs passives needs code 31, the top of the span, and still leaves tap 1 25 % long, and ss 1.08 V
0 C with bcs needs code 2, so the span covers neither with room for the bias chain's mismatch
(trim_span). At ss with bcs the falling edge of tap 16 is 10 % short of its rising edge after the search,
which is the Schmitt's centre (+89 mV at ss) on the slow last node.

Line model
----------

model/gyre_line.va is fitted at each corner by benches/model_line.py from one transistor run of tap 16 at the
typical code: the c10 and c19 delays and the slopes of N18 to N20 from its chain nodes, and a separate run of
the mux and Schmitt alone for the two trip points. Three rounds of model runs then match the model's own c10
and c19 to the transistors'. Tap 16 at OUT is not used by the fit. With widths alone and no departure along
the chain, ss slow missed by 7.9 %, and separate pull-up and pull-down currents from the N19 slopes made every
corner worse (9.0 % at ss), so one current per node is fitted and the departure from width proportion found
at c10 is spread over the chain by log current. On the extracted chain (sign-off run of 5cdc984) the model's
tap 16 is within 0.39, 3.83 and 3.67 % of the transistors at tt, ss and ff in the slow range and 1.76, 3.02 and
0.97 % in the fast range, each the worse of the fitted code and trim_sar's code. At ss in the slow range the
model runs long on both edges (3258 ns against 3138 ns rising, 3048 ns against 2981 ns falling, at code 12).
At a tap's own slope the Schmitt trips near 0.83 V and 0.45 V at tt, wider than its static hysteresis,
because its starved input lags.

DAC bench operating point at ss
-------------------------------

After the bias diodes were doubled, the dac bench at ss 1.08 V 0 C failed the operating point of the fast
range at code 16 (make review). ngspice's transient fallback then settled at 133 nA against 82.5 nA, and the
bench read the DAC as non-monotonic with 34 LSB of DNL. A transient from a supply and bench-current ramp at
the same code settled on 82.5 nA after about 300 us, so the circuit has the one operating point and the
fallback had not settled. The bench's 66 operating points each start from scratch, and with 50 gmin steps
instead of ngspice's default every one of them converged: monotonic, 0.33 % worst deviation at ss. That held
only with the shunt on every node of the time. Without it ngspice's default converges on every point (0.35 %
worst deviation at ss, runs/review.csv) and the 50 steps failed 56 of them, so the bench uses the default.

Wider chain layout
------------------

With the starvers doubled, the folded starver rows of eight fingers put the inner NMOS devices more than
20 um from the substrate ties at the rails (126 LU.b findings from layout/rules.py). Rows of sixteen fingers
keep the chain flat (317.8 um x 27.7 um, 8795 um2). The longer rail ties then placed their last contact
outside Activ (Cnt.g in the kit's DRC), and the contact count now keeps it 0.22 um inside the tie's end.

Search on one edge
------------------

trim_sar first searched each range on the rising edge of tap 16 alone. Around the line model at ss in the slow
range that search settled on code 5 while the code that centres both edges was 3, because the transistors' rising
and falling delays at tap 16 parted by about 10 % there (3262 ns and 2970 ns at code 12, with the shunt of the time,
against 3138 ns and 2981 ns without it in runs/shunt.csv), so the sar_slow limit of one code was missed by one. Each range is now searched twice, once on each edge, and stores the mean of the two codes.
Around the model the search then settles on the best code at ss (3) and ff (27) in the slow range and within one
code everywhere (model benches, make model-check). The search takes 3.8 ms instead of 1.9 ms. The line benches'
stand-in search in ladder/line.py follows the same rule, with one transistor run a trial code giving both edges.

Co-simulation with Icarus
-------------------------

d_cosim lists the bits of a Verilog vector top bit first, as Verilog concatenates them, so ladder/cosim.py writes
the instance's node lists reversed from the bit-0-first lists that the benches keep. When ngspice rejects a time
step after Icarus has already run up to it, the Icarus shim prints 'Error: time reversal (a->b)' and waits for
ngspice. Around the line model the reversals were 0.4 ns or less, and around the transistor line, whose steps
reach 10 ns, up to 7.1 ns. A reversal moves an input event against the bench clock by at most its length, so
under a ninth of the 96.3 ns period it can only move a sample of tap 16 whose edge lies that close to the
sampling edge, under 0.3 % of the slow count and 1.1 % of the fast. The co-simulation benches accept reversals
under 10 ns and fail on larger ones and on every other error.

Model away from the fitted code
-------------------------------

Compared at the code that trim_sar settles on, the model first missed the extracted transistors by 6.3 % at ff in
the slow range (code 27, against 2.4 % at the fitted code 12). The chain's segments followed the DAC count within
1 % between the two codes, but the time from N20 to OUT grew from 82 ns to 189 ns, because the Schmitt's starved
input stage moves its trip points with the bias: at ff the upper trip point is 0.63, 0.75 and 0.90 V at codes 0, 12
and 31. The fit now measures the trip points at codes 0 and 31 as well, and the model moves them linearly with the
count on either side of the fitted code. At ff code 27 the model is then within 4.1 % (make model-check).

Planted circuit fault that moves the model
------------------------------------------

The planted fault of c15's starvers at their sizes from before the doubling moved the model's tap 16 with the
transistors, because the model reads the cell widths from cells/chain.spice, so only function_tt caught it, and
that run of the whole function deck took 472 s of every CI run. It was replaced by TRIM4's leg drawn at the size
of TRIM3's (tests/faults/dac_trim4_half.patch). The model keeps the binary weights of the design, so where trim_sar
settles on a code with TRIM4 set (ff, slow range) the model and the transistors part by about 16 %, and model_slow
catches it (make model-check on a patched copy).

Reference loop gain
-------------------

benches/bias_loop.py cuts bias_dac's reference loop at the follower's gate in a copy of the netlist: the gate
takes the operating point from IREF through an inductor of 1 TH and the test signal through a capacitor of
1 F, and the loop gain is the returned IREF voltage over the injected one, with its sign turned (make bias-loop,
runs/bias_loop.csv). The phase margin is 56 to 65 degrees in the slow range and 74 to 78 degrees in the fast
range over tt, ss, ff and the nine crossings, with unity gain between 3.9 and 6.9 kHz, the lowest margin at ss
with bcs capacitors. The follower's gate loads the cut with a fraction of a femtofarad against the 5 pF on
IREF, so the cut does not move the loop's poles. The sign-off configuration runs the same cut as the bias_loop
bench at tt, ss and ff in both ranges, on sign-off's own netlist of the blocks, and its row bias_loop_margin takes
the worse range at each corner.

Range step from fast to slow
----------------------------

The bias_step bench now steps RANGE both ways, from an operating point in the range before the step. From
fast to slow the reference units that reconnect pull IREF down and the bias lines ring before they settle, and
at ff this took 285 us to a quarter LSB (a 1.2 ms run of the bench), longer than trim_sar's hold of 2500 clocks
(241 us), while the bench's 400 us window still moved by 0.1 LSB at its end and so gave no figure. The hold is
now 3500 clocks (337 us), and the bench runs 800 us with its last 50 us as the settled value.

trim_sar around the transistor line
-----------------------------------

benches/sar_cold_start.py runs trim_sar in d_cosim around the whole transistor line with the extracted chain.
From VDD and IREF ramped from zero over 40 us, with trim_sar's own waits, both stored codes equal those of the
line benches' search on the settled line at tt (12 and 8) and ff (30 and 24), done 3.89 ms after the start
(make cold-start, runs/sar_cold_start.csv). Each run takes about 110 minutes of CPU. At ss ngspice stopped 2.93 ms
into the run with 'timestep too small', and a run with the first wait
cut to 1600 clocks (154 us) had stopped the same way at 1.05 ms; the ss case has no figure. With the first wait cut
to 154 us at tt the slow range stored code 18 against 12, because the first trial came before the bias had
started (tap 16 took 88.7 us at 204 us and was settled by about 330 us), so the long first wait is needed.

The range step (make range-step, runs/range_step.csv) first searches with shorter waits and then changes
range_ext twice while IN runs. out_ext stayed low for 340 to 344 us after each change against the 337 us hold,
and no truncated pulse reached it at tt, ss and ff in either direction. The first whole pulse after the hold was
within 5 % of nominal on both edges at tt and ff. At ss from fast to slow its rising edge was 6.3 % long, because
the shorter search's step wait of 300 clocks (29 us) is below the 32 us that a trim step takes to settle at ss,
and the slow code came out 0 against 2 (runs/range_step.csv as committed in 6e57b70). The short waits are now 1800 and 400 clocks, above the bias_step figures,
and the run at ss with them stopped 1.01 ms in with 'timestep too small', as the cold start at ss did, so the file
holds that stop for ss. Both stops are at ss in the co-simulation, while every sign-off bench at ss runs through.

Cells against c20 over the corners
----------------------------------

`make tracking` (benches/tracking.py) measures c1, c5, c6, c10 and c15 against c20 as three equal cells with the
middle one measured, sizes read from cells/chain.spice, every output loaded with a mux input and the last with the
next chain cell, biased by bias_dac at the typical code with TRIMH in both ranges, at tt, ss, ff and the nine
crossings. Its figure is each cell's delay over c20's against their nominal ratio, rising and falling apart. A
second set replaces every starver with a copy of one finger's current at half supply, scaled by its finger count,
and so has no drain charge. On the schematic cells as built (runs/tracking.csv) the spread of the ratio about its
own middle over the twelve corners is, rising and falling:

=====  =====================  =====================
cell   slow range             fast range
=====  =====================  =====================
c1     17.50 / 18.40 %        12.73 / 13.98 %
c5     21.11 / 21.86 %        14.60 / 16.03 %
c6     18.22 / 19.07 %        12.82 / 13.36 %
c10    8.61 / 8.91 %          6.80 / 7.14 %
c15    3.13 / 3.40 %          2.65 / 2.81 %
=====  =====================  =====================

The budget is 3 % of spread on each edge and 0.5 % between a cell's rising and falling ratios. The worst split is
+3.4 % in the slow range and +6.2 % in the fast range, both c5 at ss with bcs passives, and the ideal copies
split +3.5 and +4.6 % there. The ideal copies of c20 at tt failed their operating point in both ranges (Shunt on
every node), so the ideal copies have no spread in this run. In the run made with the shunt (runs/tracking.csv at
d680bfd) they brought the slow range from 21.9 to 5.5 %, so drain charge (T1) is most of it, and left 11.7 % in
the fast range, the inner devices' current density (T2). The split at ss is the cells' own, apart from the output
path.

Cell variants
-------------

`make tracking-variants` (benches/tracking_variants.py) rewrites copies of cells/chain.spice and
cells/bias_dac.spice for each variant, refits the measured cells' starvers at tt in the slow range to a ratio of
one with a secant search on whole fingers, and runs the tracking bench at tt, ss and ff (runs/tracking_variants.csv,
per corner in runs/tracking_variants_detail.csv, schematic). Line power is the 246 nW of the power bench plus
the change of each cell's supply charge per cycle at 100 kHz, and tap 16's mismatch is the sign-off run's 1.97 and
2.76 % scaled by the area of the c20 starvers, so both are estimates.

=======================================  ==================  ==================  =======  ===========  ========  ===========
variant                                  fingers c1/c5/c6/   spread slow / fast  split    c5 node C,   line nW   mismatch
                                         c10/c15/c20                                      current                rise / fall
=======================================  ==================  ==================  =======  ===========  ========  ===========
as built, 0.5 x 1 um fingers             38/47/29/15/7/3     21.40 / 15.00 %     +5.87    28.5 fF,     246       1.97 /
                                                                                          473 nA                 2.76 %
0.15 x 3.33 um fingers, c20 of 4         62/72/38/21/9/4     17.45 / 23.48 %     +7.91    30.1, 361    250       1.71 / 2.39
0.15 x 2.5 um fingers, c20 of 5          76/87/47/26/12/5    18.17 / 17.48 %     +6.98    29.7, 362    249       1.76 / 2.47
0.15 x 1.67 um fingers, c20 of 8         114/128/70/41/19/8  22.94 / 16.07 %     +6.24    30.1, 342    251       1.70 / 2.39
0.15 x 3.33 um, inner 0.3 um from c10    43/50/27/23/10/4    10.56 / 12.92 %     +7.09    29.9, 251    289       1.71 / 2.39
the same, diode fingers x0.63            42/48/26/22/10/4    9.85 / 11.93 %      +8.24    29.0, 381    284       1.71 / 2.39
the same, c1 to c5 inner devices x2      74/87/26/22/10/4    12.65 / 17.00 %     +8.81    53.0, 686    318       1.71 / 2.39
the same as x0.63, graded drain cmim     42/49/26/22/9/4     3.80 / 7.74 %       +9.52    29.0, 389    293       1.71 / 2.39
=======================================  ==================  ==================  =======  ===========  ========  ===========

Narrow fingers alone cut the drift at ff but leave the early cells short at ss in the fast range, so the worst
spread does not fall. The 0.3 um inner length from c10 on helps most, but it makes the late nodes about 1.6 times
heavier and slows c20 from 625 to 1022 ns at the same code, outside the trim span, so the diodes then carry 0.63 of
the fingers per c20 finger. Its threshold is 128 to 132 mV lower than the 0.13 um device's (NMOS) and 2 to 60 mV
(PMOS) over tt, ss and ff, and c20's node leakage at ff 1.32 V 70 C rises from 2.13 to 2.68 % of I_c20 with the
diode ratio, 3.64 % without it. Larger inner devices in the early cells cost more switching power than the limit
allows, and the graded drain capacitors (4 fF x (1 - W / W_c1) of cap_cmim) take the spread over tt, ss and ff
to 3.80 % (slow) and 7.74 % (fast) for 9 nW more, 7 nW under the power limit. Over the twelve corners the variant with the x0.63 diodes
spreads 10.75 % (slow) and 17.82 % (fast), and with the graded capacitors 5.10 and 11.97 %. No variant comes within
the 3 % budget, and every one splits rise from fall by 5.9 to 9.5 % at ss, against 0.5 %, so the cells stay as
built.
runs/tracking_f333_n4_l030_d.diff holds the x0.63 variant's netlist changes (benches/tracking_variants.py --diff).

Power by block
--------------

The power bench feeds bias_dac, chain, tap_mux and out_schmitt from four supply sources, connected as in
cells/gyre_ladder.spice, and power_slow is their sum. At tt in the slow range at 100 kHz (sign-off run of
5cdc984, chain extracted) bias_dac draws 53.1 nW, the chain 139.6 nW, tap_mux 3.2 nW and out_schmitt 49.7 nW,
245.5 nW in all. out_schmitt draws more here than the 32 nW of its own bench, because its output stage drives the
load buffer and 10 fF at every edge.

Stack Schmitt
-------------

A second Schmitt from device ratios (commit a112638) sets its trip points where two stacks of eight
minimum-length devices (PMOS 0.35 um, NMOS 0.15 um) carry equal current, and a switch driven from the first
inverter's output shorts five of the eight devices of the stack that holds y. Its starvers of 200 and 240 line
fingers stay in triode at the trip. It met the budget at tt, ss and ff: 96.1, 82.1 and 139.4 mV of hysteresis and
-8.5, +2.4 and -4.9 mV of centre, OUT edges of 0.8 to 1.5 ns (schmitt bench, runs/review.csv at a112638). Its bench
power at tt was 50 nW against 32 nW, because its first inverter is starved and ramps slowly into the second. With
5 fF of cap_cmim on y and on the first inverter's output, 1 of 48 slow-range tap runs on the extracted chain still
stopped ngspice (ff, tap 15, code 30, at 3.167 us on the rising OUT edge; runs/tap_runs.csv at a112638): y
crawls over four to six steps of 4.5 to 10 ns to the first inverter's threshold, and Newton diverges on the step
on which that inverter's output leaves its rail. Earlier forms of the same cell stopped more often:

==========================================================  ====================================
change                                                      stops
==========================================================  ====================================
5 fF on y                                                   ss tap 16 at 3.740 us, first 3 runs
5 fF on y and on the first inverter's output                ss tap 15 at 3.110 us
and a 0.5 um long first inverter                            4 of the first 24 runs
first inverter starved with 80 fingers                      4 of the first 14 runs
20 fF on y (one stopped run replayed, tt tap 11)            still stopped
first inverter starved with 16 fingers (a112638)            1 of 48
==========================================================  ====================================

The third form (commits d6820b7 and bca194f) drives the hysteresis shorts from c, a starved copy of the first
inverter's output taken after the second inverter, with 5 fF of cap_cmim on c as well. Replayed alone, the ff tap
15 run had stopped on an 8 ns step on which y, the first inverter's output and the NMOS short all moved together
with their loop closed (y at 0.71 V, the output at 0.18 V, 3.167 us), while the same stretch forced to 0.1 ns
steps is smooth, so the coupled step and not a fast edge made Newton diverge. With c in the loop, y passes the
first inverter's threshold on the input alone and the loop closes once the second inverter has switched. The
shorts then act after the trip and widen the hysteresis, so the NMOS short spans four of the eight devices, and
the first inverter's starvers have 24 fingers, which cuts the second inverter's crowbar. Hysteresis and centre,
with the power at tt, along the way (schmitt bench, schematic):

==============================================  =====================  ===================  ==========  ==========
form                                            hysteresis tt/ss/ff    centre tt/ss/ff      OUT at ff   tt power
==============================================  =====================  ===================  ==========  ==========
shorts from the first inverter (a112638)        96.1 / 82.1 / 139.4    -8.5 / +2.4 / -4.9   1.53 ns     50.0 nW
shorts from c                                   102.5 / 83.5 / 147.5   -8.0 / +2.4 / -3.8   1.95 ns     48.6 nW
and the NMOS short over four                    90.9 / 78.7 / 132.8    -2.2 / +4.8 / +3.5   1.86 ns     47.9 nW
and 24 starver fingers in the first inverter    88.7 / 76.5 / 128.6    -2.3 / +5.0 / +3.5   1.43 ns     29.3 nW
==============================================  =====================  ===================  ==========  ==========

The last form meets the budget at every corner and ran all 96 tap runs of runs/tap_runs.csv at bca194f (16 taps
at tt, ss and ff at the search codes, both ranges, extracted chain) without a stop, and 48 more slow-range runs
at the mid code 16 without TRIMH. The same 48 in the fast range stopped once: at ss, tap 8, the operating point
failed in gmin and source stepping and the transient start gave NaN on every node, while the second form runs
that deck through, so the 24-finger first inverter is the likely trigger. Those mid-code runs were study runs
outside the project and are not kept. The line benches start every corner at the mid code, so the fight Schmitt
stays in the line until the stack Schmitt's operating point is mended and its stress runs are repeated.

With the third form in the line the chain was refitted at tt on the extracted chain (runs/fit.txt at 3afd037,
kept in the history). The first round found tap 1 at -20.8 % and tap 16 at -4.8 % on the rising edge, since the
new Schmitt is about 13 ns quicker. At the default step power of 1.2 the early taps swung by about 20 % from round
to round, because their delay follows the starver width at about the -1.6 power, and after two rounds at
--scale-power 0.7 every tap lay within -2.26 and +0.52 % (tap 2 rising), with tap 1's edges 1 % apart against
6.8 % around the fight Schmitt. c1 to c4 went from 38 to 33 fingers. On that line function_tt was 3.52 % (tap 2
rising) and the line power 237.0 nW, of which out_schmitt drew 40.3 nW (signoff sim function and power at tt,
runs/refit/ at a494abd), and none of the 80 fitting runs or either bench stopped. The line benches at ss and ff
were not run on it.

Output path skew
----------------

benches/output_skew.sp drives the mux path and out_schmitt from real copies of c4 and c5 in the fast range (tap
1) and of c19 and c20 in the slow range (tap 16), each biased by its own bias_dac, and prints the rising delay
minus the falling delay from the tap node to OUT as a share of the tap's nominal. The budget is 0.5 %. With the
fight Schmitt of the line (runs/review.csv at a193278) fast tap 1 is +7.56, +0.71 and +7.15 % and slow tap 16
+2.14, +4.13 and -5.42 % at tt, ss and ff, which is the trip points' move with the P/N ratio (T3). With the stack
Schmitt (runs/review.csv at a112638) slow tap 16 is -0.33, -0.09 and 0.00 %, and fast tap 1 still -2.23, -5.09
and -1.65 %, because level 1 lags the tap node by 2.5 to 4 ns around mid-rail at ss and the stack's PMOS side
drives y more weakly past the trip than the NMOS side. A stronger PMOS stack helps the fast tap and moves the
centre, which spoils the slow tap (1 % per 16 mV of centre), so no sizing of the stack met both.

Mux lag and node leakage
------------------------

The mux_path bench with the real out_schmitt as load gives 1.04 and 1.09 ns of lag (rise, fall) at tt, 3.24 and
2.82 ns at ss and 0.37 and 0.41 ns at ff (runs/review.csv at a193278), a spread of 2.87 ns over the corners
against 0.3 ns. Its lag at ss sits in the transmission gates' dead zone near mid-rail, where both devices are
subthreshold, so width barely moves it: level 1 as stacked 0.3 um devices of both types and level 2 at 0.6 and
1.2 um gave 1.11 / 1.12, 3.00 / 2.72 and 0.42 / 0.44 ns (a schematic copy, not kept), a spread of 2.58 ns. The
leakage bench now adds the mux input's share on a c20 node at ff 1.32 V 70 C, with tap 13 selected so that the
off tap-16 stack sees the whole supply: 0.20 nA, 0.62 % of I_c20, on top of the cell's own 0.69 nA (2.13 %), so
2.73 % in all against 1.5 %. A starved Schmitt input ahead of level 2 in each group is the step left for the lag.

Cell variant on the whole line
------------------------------

The variant with 0.15 x 3.33 um starver and diode fingers, 0.3 um inner devices from c10 on and the diodes at
0.63 of the fingers per c20 finger was built into the chain, bias_dac, the layout and the fit (commit ddcfd60,
kept in the history and not in the line). The drawn chain passed DRC and LVS once GATE_REACH in layout/chain.py
rose to 0.42 um, because a 0.15 um finger brings the drain pad within 0.175 um of the gate line (M1.b), and once
the load cell's output wire was lengthened (M2.d). The first fitting round on the extracted chain at tt, code 12,
found tap 1 at -13.0 % rising and -26.4 % falling and tap 16 at +7.4 and +1.6 %. Rise and fall parted by 18 % at
tap 1 and 5.6 % at tap 16, which a fit of the starver widths cannot take out. Most of it is the output path. From
N20 to OUT the rising edge took 296 ns more than the falling one, since the fight Schmitt's trip points follow the
P/N current ratio and the new bias moved its centre from +5.9 to +174.7 mV and its hysteresis from 157 to 218 mV
(schmitt bench, tt, schematic). Fewer NMOS diode fingers (18 to 20 against 22) left the centre at +152 to +164 mV,
and the Schmitt's starvers on the new finger at c20's ratio left it at +159 mV. The second fitting round then
stopped ngspice on tap 16 at 3.99 us, at the Schmitt's rising trip (T4). So the cells cannot change before the
Schmitt's trip points stop following the P/N ratio, and no whole-line figure of the variant exists yet.

Shunt on every node
-------------------

Every transistor bench and both sign-off configurations once set ngspice's rshunt=1e12, which puts 1e12 Ohm from
every node to ground, the devices' internal nodes included. It was judged by its current against a c20 starver,
1.2 pA against about 30 nA, which is the wrong measure for the nodes held only by off devices: the dummy stacks'
midpoints, the mux inputs' midpoints and the DAC's idle legs, whose own leakage at 0 C is far smaller. At the
operating point the shunt pulled those nodes towards ground, and on the first edge after it they gave up or took
that charge. On the extracted chain at ss, code 12 with TRIMH, it lengthened tap 16's rising edge by 3.97 % in the slow range and
4.78 % in the fast range and moved the falling edge by under 0.4 % (benches/shunt.py, runs/shunt.csv). The
model was fitted from the same shunted runs and carried the same error, so model_slow and model_fast passed,
but against the unshunted transistors that fit was 5.62 % (slow) and 5.39 % (fast) long on the rising edge
(runs/shunt.csv at 4e26f8a).

Without the shunt tap 16 at ss moves by at most 0.24 % between gear and trapezoidal integration, between
reltol 1e-4 and 1e-5, and between the merged and the flat netlist (runs/shunt.csv), and the 96 tap runs of
benches/tap_runs.py at the search codes of tt, ss and ff in both ranges ended without a stop (runs/tap_runs.csv).
Four benches lost an operating point. The dac bench now uses ngspice's default gmin stepping (DAC bench
operating point at ss). In the sign-off mismatch bench sample 30 failed its operating point at tt with
ngspice's default gmin of 1e-12 S across the junctions, and with a tenth of that every sample of both ranges
converges (1.97 / 2.76 % slow, 1.83 / 2.42 % fast, runs/mismatch_fast.csv). A starting guess for the bias at
tt, tried first, cured sample 30 and failed samples 20 and 22. The reference loop's sweep on the schematic line (make bias-loop) failed its operating
point at ss and ss_bcs in the fast range, and a starting guess of 0.45 V on IREF cures it at every corner and
crossing (runs/bias_loop.csv). The sign-off bias_loop bench takes the same guess. In the tracking bench the
ideal copies' behavioural sources keep the transient operating point of c20 at tt from converging in both
ranges, where more gmin or source steps and a longer iteration limit did not help, and a node guess from the dc
operating point of the same deck, which converges, stopped more ideal runs at ss. Those two runs stay failed
rows of runs/tracking.csv, so the ideal copies have no spread over the twelve corners in this run.

The shunt had also moved the cells' rise-fall skew at ss. The cell bench's c20 skew there went from -6.40 to
-1.34 % and c5's fast-range skew from -16.7 to -8.0 % (runs/review.csv), and the tracking bench's worst split
from +10.8 to +6.2 % (fast range, c5 at ss with bcs, runs/tracking.csv). The model was refitted at tt, ss and
ff in both ranges from the unshunted transistors (make model-fit, runs/model_fit.txt), and at ss it is within
3.83 % (slow) and 2.58 % (fast) of them (runs/shunt.csv).
