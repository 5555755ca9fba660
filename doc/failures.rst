Design failures
===============

Each entry records a failure met while the circuits were designed, its cause and the fix that
went into the netlists. Every figure here comes from the schematic. Figures of a single
slice come from hand runs of that slice with its mirror and an ideal reference current, in
ngspice decks that are not committed. Figures of the whole array name their bench.

Ring settled at mid-rail
------------------------

The first slice (0.5/0.5 starving devices, 0.15/0.13 switching devices, wire estimates only on
the ring nodes) did not oscillate at the typical corner with a 250 nA reference. Every ring node
settled near mid-rail. The capacitance of each starving node, the drain of a starving device
joined to the source of a switching device, was about equal to that of the ring node itself, so
the charge that a switching device drew from its starving node was shared back onto the output
and the loop gain at the oscillation frequency fell below one. With 3 fF added to every ring
node in a hand run, the ring swung rail to rail.

Fix: each ring node carries a kit MIM capacitor of the smallest legal size (1.14 um by 1.15 um,
about 2.1 fF) in rp_ring.

Ring frequency 50% above its target
-----------------------------------

With the MIM loads and the planned 250 nA unit current, a slice ran at 30.7 MHz (typical),
against the 20 MHz of the low range, and drew 1.0 uA, which would put the array at about 19 uA.
The plan's f = I / (3 C VDD) does not hold for this ring, because each stage conducts through
both halves for most of its slow input edge.

Fix: the unit current was lowered to 165 nA, which gives 21.1 MHz in a single slice and 21.6 MHz
in the whole array. The reference resistor of rp_bias was raised to about 375 kohm to match.

High-to-low ratio near its lower limit at the slow corner
---------------------------------------------------------

With a mirror ratio of 10, a single slice gave frequency ratios of 8.7 (typical), 6.9 (slow) and
9.6 (fast), so the slow corner sat within 15% of the lower limit of 6 before mismatch. Switching
delay and moderate inversion of the starving devices at ten times the current shorten the
high-range gain.

Fix: the mirror bank switches eleven units in the high range, for a current ratio of 12. The
single slice then gave 10.2, 8.0 and 11.5 with an ideal 165 nA reference.

High range measured before it settled
-------------------------------------

The first ratio bench switched range_hi with the rings running and measured the high range
0.5 us later. It read 6.91 at the slow corner, while the macro bench at the same corner counted
138 in 8 high-range cycles, a ratio near 8. Connecting the eleven bank gates to ibias while
running shares their charge with ibias, the ring stalls for about 200 ns, and the high range
then takes more than 1 us to settle at the slow corner. For a short time the bank was raised to
13 units on the strength of the low reading.

Fix: the ratio bench drops both enables after the low-range window and starts the high range
from reset, as two evaluations do, and measures it 2 us after enable. The bank went back to 12
units. The logic never switches the range while the rings run, because range_hi rises and falls
with bias_en.

Mirror mismatch moved every ring of a chip
------------------------------------------

The first spread run, with every mirror device at 0.5/0.5 like the starving devices, gave middle
ring frequencies from 8 MHz to 27 MHz over its first 13 seeds. In weak inversion the threshold
difference of a 0.5/0.5 pair (about 11 mV) moves the copied current by about 35%, and every
device of the mirror chain is common to all 17 rings.

Each of the fixes tried first failed in its own way:

* 4u by 4u diodes for vbn and vbp moved vbn from 0.28 V to 0.195 V, because the long channel has
  a lower threshold than the 0.5u starving device, and the ring barely ran.
* Thirteen 4u by 4u gates on ibias took about 1 us to charge at the slow corner.
* 2u by 2u bank units carried about half the current of a 4u by 4u unit at the same gate voltage.
* Bank units switched at the gate alone leaked about 14 nA each at the fast corner and raised the
  low-range frequency there by 60%.

Fix: the vbn and vbp diodes are stacks of sixteen 0.5/0.5 units (four strings of four), which
keep the starving device's threshold and quarter its mismatch. The input diode and the bank are
4u by 4u, and the eleven high-range units are switched at both gate and drain.

Reference current above its target
----------------------------------

The reference came out 12% to 21% high across the corners with a plain beta multiplier, and the
resistor needed was about 16% above the UT ln(K) / R estimate. Drain-induced barrier lowering of
the lv NMOS is about 8% of current per 100 mV in weak inversion even at 4 um, and the two NMOS of
the multiplier sat at different drain voltages. The kit's weak-inversion slope also puts about
1.14 UT ln(8) on the K device's source.

Fix: NMOS drain cascodes in rp_bias hold the K device at the unit device's drain voltage, and R
was sized from simulation rather than from UT ln(K) / R.

Reference did not start at the slow corner
------------------------------------------

Without an injector, or with the injector's hold capacitor left out, the reference at the slow
corner (1.08 V, 0 C) did not start within 8 us of a supply ramp, because the zero-current state
is held by leakage alone.

Fix: rp_bias has a start-up injector gated by a node that the loop's own current charges, and a
5 um by 5 um MIM capacitor holds that node low while the supply ramps.

Logic start lost after reset
----------------------------

In the first macro run the sequencer never left idle. The bench raised start while the logic was
still held in reset, and a start that is already high when reset is released is no rising edge.

Fix: the macro bench raises start well after rst_n, as a host does. The logic keeps its rule,
since a start held across reset must not begin an evaluation.

Rings pulled together through the bias lines
--------------------------------------------

With vbn and vbp held only by their diode stacks and about 120 fF of wire and gate load, every
ring edge kicked both lines, and on mismatch chip 1 at the typical corner the lines rippled by
10 mV (vbn) and 8 mV (vbp) peak to peak with all 17 rings running, against 0.3 mV with one ring
running. The rings pulled one another, so ring 8 ran at 21.99 MHz with the others running and
at 24.48 MHz alone, and rings 8 to 16 all ran 8% to 10% slow. Enabling the rings kicked vbn up by
20 mV and vbp down by 21 mV within 50 ns. These figures come from hand runs of the analog part
with its clock buffers, the bias started from its operating point and ring_en raised at 5 ns,
17 runs with one ring enabled and one with all enabled (decks not committed).

Fix: a 1 pF MIM capacitor holds each line to its own rail, and the diodes run at six times the
ring current (stacks of 24 fingers, six bank units in the low range and 72 in the high range,
each unit 2u by 2u),
so the lines' impedance at the ring frequency falls about eightfold. The enable kick's average
on vbn falls below 0.1 mV about 200 ns after the rings start. In the same hand runs the ripple fell to 1.3 mV (vbn) and 1.1 mV (vbp) peak to peak and the
enable kick to 3.2 mV and 3.6 mV. With the final mirror, `make isolation SEED=1` timed every ring
from 1.0 us to 2.5 us with all 17 running and alone, and the largest difference was 0.085% (ring
12), against 10.2% before.

Decoupling slowed the enable
----------------------------

The decoupling capacitors must be charged by the diode branches at every evaluation, because
bias_en clamps both lines to their rails in power-down. With 1 pF and diodes at four times the
ring current the settle bench read 2.01 us at the slow corner, against 2 us. With 0.5 pF it read
1.19 us, but the rings then ran up to 0.13% away from their lone frequencies. Diodes at six
times the ring current with 1 pF read 1.44 us (settle bench, slow, schematic). That is the
chosen design, and it costs about 2 uA of analog current in the low range.

Wide bank device carried twice its share
----------------------------------------

The first trial of the scaled mirror drew the four always-on bank units as one 16u by 4u device,
and the rings ran at 45 MHz to 54 MHz instead of about 22 MHz. A single 16u channel carried 2.1
times the current of four 4u by 4u devices at the same 0.18 V gate bias, so the mirror ratio
more than doubled.

Fix: each bank device and each diode stack is drawn in fingers of the unit's width (ng), which
the kit's model treats as parallel copies of the unit.

Crowbar current in the buffer's output inverter
-----------------------------------------------

The fast corner drew 32.9 uA in the low range against 12.9 uA typical. The buffer's middle node
moves in about 5 ns at the starving current, and a minimum inverter driven by that edge drew
1.25 uA of crowbar current a slice at the fast corner. Hand runs of one slice with its mirror,
its clock buffer and an ideal reference gave 0.70 uA typical and 2.06 uA fast for the slice.
A current-starved output inverter gave 0.62 uA and 1.18 uA, but its large starving devices
would load vbn and vbp and kick them with sharp edges.

Fix: the output inverter is three minimum devices in series on each side, which gave 0.62 uA
typical and 1.30 uA fast for the slice, with ro still rising in 1.2 ns. With the stiffer bias
the current bench read 13.75 uA typical, 8.18 uA slow and 26.6 uA fast (schematic).

High range stalled behind the wider bank
----------------------------------------

With 72 bank units of 4u by 4u for the high range, the ratio bench at the slow corner found no
ring edge from 2.0 us to 2.5 us after the high-range enable. The reference had to charge the
gates of 73 units on ibias, six times the gate area of the first cut's bank.

Fix: the input diode and every bank unit are 2u by 2u, a quarter of the area each. The ratio
bench then read 8.15 to 8.18 at the slow corner and the settle bench 1.21 us (schematic). The
shorter channel raises the copied current by its drain-induced barrier lowering, and the middle
ring runs at 22.9 MHz typical instead of 21.9 MHz (current bench, schematic).

Drawn ring nodes far above their wire estimate
----------------------------------------------

The first drawn array put 2.9 fF to 4.6 fF of wiring on each ring node against the 0.3 fF of the
schematic's estimate, and the middle ring ran at 9.66 MHz (current bench, typical, extracted)
against about 22 MHz on the schematic. Most of it was Metal2 coupling, long poly gates and Metal1
straps across a wide gap between the NMOS and PMOS rows, and the TopMetal1 plate and via stack of
each ring node's MIM.

Fix, in part: the slice was redrawn with its NMOS and PMOS rows facing each other across the
minimum NWell gap, straight rails for vbn, vbp, en and the supplies, and the ring nodes kept short.
Ring 8 now carries 2.33 fF (n1), 2.24 fF (n2), 1.77 fF (n3) and 0.66 fF (mid), and the middle
ring ran at 13.0 MHz (extracted) from 12.57 uA. About 0.9 fF of each ring node was the hookup of
its MIM, so the low range still ran about 40% below its target. The rest of the fix is in the next
entry.

Ring node load without the MIM
------------------------------

With the MIM and its hookup on every ring node, a ring node carried about 4 fF on the drawn array,
and 20 MHz would have needed about 13.9 uA. Taking the MIM away brings back the failure of the
first slice: with no load of its own, the schematic slice settles at mid-rail. Hand runs of one
slice with the reference and the mirror bank at 165 nA (schematic, decks not committed) gave:

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Ring switching devices
     - Node load added
     - Typical
     - Slow (1.08 V, 0 C)
   * - 0.13u long
     - none
     - mid-rail at 0.56 V, 1.76 uA
     - not run
   * - 0.13u long
     - 1.2 fF
     - 34.4 MHz, 0.79 uA
     - not run
   * - 0.3u long
     - none
     - 56.0 MHz, swing 0.05 V to 1.01 V
     - mid-rail at 0.49 V
   * - 0.4u long
     - none
     - 42.0 MHz, swing 0.02 V to 1.05 V
     - 58.9 MHz, swing 0.08 V to 0.90 V
   * - 0.4u long
     - 1.2 fF
     - 22.7 MHz, 0.66 uA
     -
   * - 0.5u long
     - none
     - 34.1 MHz, swing 0.00 V to 1.07 V
     - 46.0 MHz, swing 0.05 V to 0.94 V

The 1.2 fF column stands for the wiring of the drawn slice. Writing the drawn junction areas of
the starving nodes into the schematic (about a third of the kit's default) did not help: the
0.13u and 0.3u slices still settled at mid-rail.

A first fix made the six switching devices of the ring 0.4u long, so that their gates loaded
the ring nodes. The schematic slice then oscillated at every corner, and the drawn slice without
its MIM plates carried 1.39 fF (n1), 1.15 fF (n2) and 0.78 fF (n3) of wiring. With a 138 nA
reference the extracted middle ring ran at 19.75 MHz and 214.4 MHz from 12.93 uA (current and
ratio benches, typical). That slice failed on mismatch chips, as the next entry tells.

Fast mode of a light ring
-------------------------

With the 0.4u switches, rings 4 and 9 of mismatch chip 1 (chip bench, schematic, 1.2 V and
27 C) ran at 48.5 MHz and 45.4 MHz against 27 MHz to 34 MHz for their neighbours. Ring 4's n1
swung only from 0.06 V to 0.94 V, the buffer's middle node from 0.67 V to 1.21 V, and ro and its
clock never toggled, in the chip bench, in a reltol=1e-4 run at 0.1 ns and in a run without the
clock buffers alike. `make mc SEEDS=40 RANGE=low` failed 32 of 40 chips this way, 13 at nominal
and 19 at 1.08 V and 0 C, and the nominal array started from both enables low had no ring edge at
all. Each switch next to a ring node connects that node to its starving node, which was charged
to the far rail while the switch was off, so a light ring node jumps by a large share of the
swing at every edge and the ring can run in a fast mode of partial swing. Longer switches load
the node with more gate and delay this, but 0.5u and 0.6u switches still failed chip 1 (ring 9
at 1.08 V and 0 C), and 0.8u ones ran every ring but put the extracted ring at 16 MHz from
165 nA and the high range at 164 MHz from about 200 nA.

Fix: every stage has its starving device next to the ring node and its switch next to the rail.
A starving node then sits between the switch and the starving device, and the starving device
limits the current that it passes to the ring node. The enable NAND lost its PMOS for en, because
the n1 clamp holds n1 at vdda while en is low. Hand runs of one slice with the reference and the
mirror (schematic, 138 nA, 0.15u switches, decks not committed) ran at full swing at every corner
with no node load (36.7 MHz typical, 27.2 MHz slow, 43.6 MHz fast), and mismatch chips 1 to 4
ran every ring at every condition (chip bench, schematic). The switches are 0.3u wide, which
loads the ring nodes a little more and put the extracted ring at 20.3 MHz from a 120 nA
reference (twelve 163u rppd segments). In this order the frequency ratio fell to 6.9 at the
typical corner with the bank ratio of 12, so the bank ratio is 20. The
extracted middle ring runs at 20.33 MHz and 204.6 MHz (current and ratio benches, typical, every
ring's ratio 10.05 to 10.07) from 11.97 uA, and the settle bench reads 1.67 us at the slow
corner. The bank units then shrank from 2u by 2u to 1.4u by 1.4u, so that the high range settles
before counting starts (doc/design_review.rst, D1), and their shorter channel put the ring at
20.74 MHz and 206.2 MHz from 12.18 uA (current and ratio benches, typical).

High range read slow by the integration
---------------------------------------

With the ratio bench started from the operating point, the extracted nominal array ran at
132.6 MHz in the high range for 1.2 us and then rose, ring by ring, to about 137 MHz, while vbn,
vbp and ibias stayed within 0.1 mV. The same ring running alone stayed at 132.1 MHz for 3 us. The
rise was numerical. The nominal rings start in phase and share their edges, so gear integration
took steps of up to 0.5 ns, and as the rings drifted apart every ring's edges forced short steps
on the others. A lone ring 8 (hand runs on the extracted array, typical) read 132.1 MHz with gear
at 0.5 ns, 133.3 MHz with reltol=1e-4, 134.6 MHz with trapezoidal integration at 0.5 ns,
136.14 MHz with trapezoidal integration at 0.1 ns and 136.23 MHz with gear at 0.02 ns. In the low
range the same ring read within 0.05% of its 0.05 ns figure at 0.5 ns with either method.

Fix: the ratio bench runs trapezoidal integration and the high range at a 0.1 ns step limit. The
macro bench keeps gear integration at 0.5 ns, because its rows compare each count with its own
ring's edges, so its high-range counts of the nominal chip can read up to 3% low.

Logic run past a rejected step
------------------------------

With trapezoidal integration and trtol at 7 in the macro bench, the low-range run at the slow
corner printed 'time reversal' from the Icarus shim twice near 4.06 us. ngspice had rejected an
analog step after the logic had already been advanced to its end, by 16 ps and 38 ps, and d_cosim
cannot take a step back. signoff voids any run that prints an error.

Fix: the macro bench uses gear integration with trtol at 7. The same run then passed without the
message, in 172 CPU s against 260 s.

Model fed from the operating point
----------------------------------

The first model took each ring's frequency from a run that starts with the bias at its operating
point and raises ring_en alone, as the ratio bench does. In the high range at the typical corner
the extracted nominal array ran there at 135.4 MHz (0.2 us to 0.6 us after ring_en), while the
macro on transistors counted 136 to 138 rising edges in its 1 us window, 2.0 us to 3.0 us after
both enables rose. A run from both enables low (trapezoidal integration, 0.1 ns step limit)
showed the rings' first edge 0.69 us after enable and the frequency still rising by 0.3% between
2.0 us and 3.0 us, to 137.1 MHz. A lone ring runs at 136.2 MHz (hand runs listed in the entry
above), so the seventeen identical rings of the nominal chip, which start in phase, pull the
frequency by about 1% in either direction while they stay in phase. The model would have missed
by 2 to 3 counts.

Fix: the model bench's block runs start with both enables low, as an evaluation does. The
high-range run lasts to the end of the macro's window (3.0 us after enable) and the low-range run
to 2.6 us, where the low range has long settled. The model takes each ring's frequency from the end of the run and the settling from the mean
of the rings over the run. The model then agreed within 1 count of the macro at the typical and
slow corners (model bench).

Step checks on the final slice
------------------------------

The earlier macro runs took the high range with gear at a 0.5 ns cap, which read a lone ring up to
3% slow. On the final slice every run that counts or times ring edges was checked against a run at
a quarter of its step, with the same method, on ring 8 of the extracted nominal array at the
typical corner. The runs are the ratio bench's deck cut to one range and started from the bias
operating point (hand runs, not committed). The low range is timed from 0.4 us to 1.4 us and the
high range from 0.2 us to 0.6 us.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 15 15

   * - Method and step
     - At the step
     - At a quarter
     - Difference
     - Used by
   * - low, trapezoidal, xmu 0.49, 0.5 ns
     - 20.3236 MHz
     - 20.3311 MHz
     - -0.037%
     - ratio bench, block runs
   * - low, gear, 0.5 ns
     - 20.2953 MHz
     - 20.3249 MHz
     - -0.146%
     - macro bench
   * - low, gear, trtol 20, 0.5 ns
     - 20.6981 MHz
     - 20.7349 MHz
     - -0.178%
     - none
   * - high, trapezoidal, xmu 0.49, 0.05 ns
     - 205.0067 MHz
     - 205.1105 MHz
     - -0.051%
     - macro bench, block runs
   * - high, trapezoidal, xmu 0.49, 0.1 ns
     - 204.5928 MHz
     - 205.1053 MHz
     - -0.250%
     - none
   * - high, trapezoidal, xmu 0.49, 0.08 ns
     - 206.4991 MHz
     - 206.8438 MHz
     - -0.167%
     - none
   * - high, trapezoidal, xmu 0.45, 0.12 ns
     - 206.9667 MHz
     - 207.0635 MHz
     - -0.047%
     - none
   * - high, trapezoidal, xmu 0.45, trtol 20, 0.12 ns
     - 207.0298 MHz
     - 207.0635 MHz
     - -0.016%
     - ratio bench
   * - the same at the fast corner
     - 276.5461 MHz
     - 276.9936 MHz
     - -0.162%
     - ratio bench

The rows with trtol and those at 0.08 ns and 0.12 ns were run later on the extracted array as it
stands, and the other rows were not rerun on it. On it gear at 0.5 ns with trtol at 7 read
20.7046 MHz, 0.147% below the trtol 20 run at 0.125 ns.

The high range moved from 0.05 ns to 0.12 ns to cut its run time, and it stays there in the ratio
bench. The damping of xmu 0.45 reads a
ring fast in proportion to the step, and the trapezoidal rule reads it slow in proportion to the
square of the step, so at 0.12 ns the two nearly cancel. Against the xmu 0.49 run at 0.02 ns the
0.12 ns run reads 0.09% fast and its own quarter-step run 0.11% fast. Because the two errors scale
differently with the ring frequency, the check was repeated at the fast corner (1.32 V, 70 C), where
the ring runs at 277 MHz. There the 0.12 ns run reads 0.07% slow against 276.7314 MHz with xmu 0.49
at 0.02 ns.

Where the cap sets the steps, trtol only decides how many are thrown away. Raised from 7 to 20 it
took 5,015 timepoints with none rejected on the typical high-range deck, against 5,841 with 418
rejected, and read the ring 0.03% higher. At a quarter step both read the same. With trtol at 7 the
fast corner's 0.12 ns run read 277.1214 MHz, 0.05% above its quarter step.

Other trials on the same deck missed, all against the xmu 0.49 run at 0.02 ns: xmu 0.40 at 0.12 ns
read 208.2321 MHz (0.67% fast), plain trapezoidal integration at 0.1 ns 206.0923 MHz (0.36% slow),
and gear of order 3 at 0.1 ns 205.0748 MHz (0.86% slow). xmu 0.49 with no step cap and trtol at 1
took 11,421 timepoints where the 0.08 ns cap took 7,935, and read 205.5821 MHz (0.61% slow).

On the slice with 0.4u switches the same check read gear at 0.1 ns 0.50% slow and at 0.05 ns 0.24%
slow against a quarter of its step, and plain trapezoidal integration at 0.1 ns 0.37% fast. The
chip bench's own checks are in the README.

At the 0.12 ns cap with trtol at 7 the whole-macro run of the high range rejected 3,626 of 45,210
steps at the typical corner and 16,458 of 73,068 at the fast corner (`signoff sim` runs of the
macro bench, 8 cycles). At 0.05 ns it had rejected at most 11 of 129,000. A step rejected after the
logic has moved on voids the run, and none was.

Clock buffers made the integrator reject steps
----------------------------------------------

At a 0.5 ns cap with gear, a high-range macro run of the nominal chip took 57,122 timepoints of
which 17,401 were rejected (typical corner, extracted, slice with 0.4u switches). A block deck of
the same circuit took 7,838 timepoints to 1.6 us with its 17 clock buffers and 3,298 without them,
and a 17-input adc_bridge with explicit delays changed nothing. Long steps ran into the clock
buffers' 0.2 ns edges on VDDD and were thrown away.

Fix: at the 0.05 ns cap that accuracy needs, almost every step is set by the cap and hardly any is
rejected. The chip bench, which times the rings on the buffer's middle node and not on the clock,
loads each counter clock with 1 pF more in the low range, which moves a ring by 0.010% at most
(reltol=1e-4 runs of chip 1) and removes nearly every rejected step.

Block runs held the high range from the start
---------------------------------------------

The model bench's high-range block run held range_hi high from the start of the run, while rp_seq
raises it together with bias_en. The block run then settled later than the macro run (first edge
778 ns after enable, 212.09 MHz at 2.0 us against the macro's 213.73 MHz), and the model counted
213 where the transistors counted 215 (model bench, typical, slice with 0.4u switches).

Fix: range_hi rises with the enables in the block runs. A rerun of the block deck had its first
edge at 437 ns and settled within 0.01% of the macro run, and the model then counted 214 against
215 (hand evaluation of the model with that run).

Noise operating point hit a singular matrix
-------------------------------------------

With the final slice, the model bench failed at the typical corner: the operating point of the
low-range noise run printed "singular matrix: check nodes xbias.r2 and xbias.r4" on its first,
plain Newton attempt, before gmin stepping failed and source stepping found the point. The
bench treats that line as an error, so function, model_agreement and the two frequency rows
had no figure (`make model-check CORNER=typ` in a fresh clone, and the same run in CI). The other
corners and the high range had not printed it.

Fix: the noise runs set noopiter, so their operating point starts with gmin stepping. The six
noise decks (three corners, both ranges) then ran clean on the extracted and on the schematic
array.

KLU stopped a chip and a high-range run
---------------------------------------

KLU factored the matrices of the chip bench in half the time of the default sparse solver and gave
the same frequencies on chips 1 to 4, so it was put into every transient deck. In the next CI run
chips 10 and 23 of the puf bench stopped at their operating point with a singular matrix at a
noise node inside a beta multiplier device, and the model bench's high-range macro run at the
slow corner stopped 1.15 us into the run with 'timestep too small' at the VDDD source. The same
macro run with the default solver finished with every count equal to its edges (`signoff sim`,
slow corner, 8 cycles). Factor and solve time is less than a tenth of a run, because device
evaluation takes most of it.

Fix: every deck uses the default solver again.

Low-range macro run past a rejected step again
----------------------------------------------

With trtol at 20 in both ranges of the macro bench, mismatch chip 1 of function_typ took 29,548
timepoints for 32 low-range cycles where trtol at 7 took 54,857, with the same counts and response
(0x961e). In the next CI run chip 2 printed 'time reversal' from the Icarus shim at 6.71 us, a
step rejected after the logic had moved on, and the run was void. In the low range of a mismatch
chip the seventeen rings' edges, and not the 0.5 ns cap, set most steps (54,857 timepoints in
about 7 us against 14,000 from the cap), so the truncation check still decides there.

The low range then went back to trtol at 7, and chip 1 of the same two chips, run alone with
`signoff sim`, printed 'time reversal' at 6.713 us, the stop edge where ring_en falls, with the
readout clock and timing described below.

Fix: see the entry below.

Readout clock and coarse high-range step withdrawn
--------------------------------------------------

To cut the run time of the whole-macro runs, the macro bench took reset, start and the readout on a
40 MHz clock (the 17 counts read in 0.43 us instead of 2.1 us) and the high range at 0.12 ns with
xmu 0.45 and trtol 20, with the model's block runs at the same step. The nominal chip passed at
every corner in both ranges, with model_agreement at 1, 0 and 1 counts. The two mismatch chips of
function_typ, whose low-range runs keep gear at 0.5 ns, then stopped on 'time reversal' from the
Icarus shim at the stop edge, one in a CI run with trtol 20 and the other alone with trtol 7,
where the decks of the earlier timing had passed both chips in CI. A rejected step after the logic
has moved on depends on where the steps fall, so a deck that has not passed both chips is not
trusted.

Fix: the macro bench and the block runs went back to the 8 MHz clock throughout and the high range
at 0.05 ns with xmu 0.49, the decks that passed CI. The logic stays timed for 40 MHz outside an
evaluation, and the ratio bench keeps 0.12 ns with xmu 0.45 and trtol 20. A rejected step that the
logic cannot take back remains the hazard of every faster setting of the macro bench.
