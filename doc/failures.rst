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
