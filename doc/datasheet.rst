rhoprint datasheet
==================

rhoprint is a ring-oscillator physical unclonable function macro for IHP SG13G2. It returns a
16-bit device fingerprint for each evaluation from about 13 uA of analog supply current, at
1.08 V to 1.32 V and 0 C to 70 C. Seventeen current-starved three-stage rings run for a window
of the 8 MHz bench clock, each ring clocks its own 12-bit saturating counter, and bit i of the
response is 1 when ring i counted more than ring i+1. The order of neighbouring rings is set by
the threshold mismatch of their starving transistors, which work in weak inversion from a PTAT
beta-multiplier reference on rppd.

Two ranges are provided. The low range (256 cycles, 32 us) serves authentication in the field,
and the high range (32 cycles, 4 us) is read by the production line in test. Each range is
enrolled as its own fingerprint. The response is raw: helper-data error correction and the
masking of unstable bits are left to the host.

Sources of figures
------------------

Every figure below names the run that made it and whether it comes from the extracted ring
array (the drawn array extracted by Magic, with the reference, the mirror bank and the
standard cells as schematics), the schematic, or the real-number model. CI is `signoff run
signoff/rhoprint.toml` as `.ci/run` runs it. A bench run alone is `signoff sim
signoff/rhoprint.toml BENCH --corner CORNER`. The corners are typical (tt, 1.2 V, 27 C), slow
(ss, 1.08 V, 0 C, worst-case resistors and capacitors) and fast (ff, 1.32 V, 70 C, best-case
resistors and capacitors).

Block diagram
-------------

::

            VDDA                                                      VDDD
    +------------------------ analog, transistors ---------+   +-------- logic, RTL ----------+
    | rp_bias          rp_mirror          rp_array          |   |                              |
    | beta multiplier  mirror bank   vbn  dummy             |   | rp_counter x17               |
    | on rppd,  ibias  x1 or x20    ----> ring 0  buf  ro0 -----> buf_1, 2-FF window sync,   |
    | start-up, -----> stacked       vbp  ring 1  buf  ro1 -----> 12-bit saturating count,   |
    | power-down       diodes       ----> ...               |   | one clock each ring          |
    |                                     ring 16 buf  ro16 ----> (buf_1 on VDDD, transistors) |
    |                                     dummy             |   | rp_seq in the clk domain     |
    |   ^ bias_en        ^ range_hi         ^ ring_en       |   | rp_compare, rp_readout       |
    +---|----------------|------------------|---------------+   +------------------------------+
        +------------ bias_en, range_hi, ring_en, through buf_1 on VDDD -------+
      clk, rst_n, start, range, cycles[8:0], sel[4:0]   in     resp[15:0], done, sat, count[11:0]   out

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - VDDA
     - supply
     - analog supply, 1.08 V to 1.32 V
   * - VDDD
     - supply
     - logic supply, at the level of VDDA
   * - VSS
     - ground
     - common ground
   * - clk
     - input
     - 8 MHz bench clock
   * - rst_n
     - input
     - asynchronous reset, active low, drops both enables at once
   * - start
     - input
     - a rising edge sampled on clk starts one evaluation, ignored while busy
   * - range
     - input
     - 0 low range, 1 high range, sampled at start
   * - cycles[8:0]
     - input
     - window length in clk cycles, sampled at start, 0 counts as 1
   * - sel[4:0]
     - input
     - ring whose count is shown on count, 17 to 31 read 0
   * - resp[15:0]
     - output
     - response, valid while done is high
   * - done
     - output
     - high from the end of an evaluation until the next start
   * - sat
     - output
     - with done, at least one counter reached 4095
   * - count[11:0]
     - output
     - frozen count of ring sel, one clk cycle after sel changes

Operation
---------

The host holds rst_n low at power-up, releases it, and raises start with range and cycles set.
The logic takes the start edge on the third clk edge after rst_n rises at the earliest, and a
start held high across reset is not an edge. The evaluation then runs the steps below, and done
rises with resp valid. The counts stay frozen through done and idle, and any of them can be read
on count by setting sel. The next start clears the counters and begins again.

.. list-table:: Evaluation sequence
   :header-rows: 1
   :widths: 16 16 12 12 12 32

   * - Step
     - clk cycles
     - bias_en
     - ring_en
     - window
     - Purpose
   * - clear
     - 1
     - 0
     - 0
     - 0
     - every counter cleared asynchronously while the rings are stopped
   * - settle
     - 16
     - 1
     - 1
     - 0
     - reference start-up and ring settling
   * - count
     - cycles
     - 1
     - 1
     - 1
     - counting window, resynchronised in each ring domain by two flip-flops
   * - flush
     - 4
     - 1
     - 1
     - 0
     - the last window edge reaches every counter
   * - stop
     - 1
     - 1
     - 0
     - 0
     - rings stopped while biased, so every buffer finishes its edge
   * - compare
     - 1
     - 0
     - 0
     - 0
     - response computed from the frozen counts, then done

An evaluation takes cycles + 23 clk cycles from the accepted start edge to done, which is
34.9 us in the low range (256 cycles) and 6.9 us in the high range (32 cycles). rst_n low in the
middle of an evaluation drops both enables at once, and the ring_en clamps hold every ring node
at a rail. A ring that counts to 4095 holds there and raises sat with done. In the high range a
window above 96 cycles saturates every counter.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Quantity
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - VDDA, VDDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - clk frequency
     -
     - 8
     -
     - MHz
   * - Low-range window
     -
     - 256
     -
     - clk cycles
   * - High-range window
     -
     - 32
     - 96
     - clk cycles

Electrical characteristics
--------------------------

Minimum and maximum are the extremes over the three corners, and the corner that gives each is
named. Currents are averages over a window after the rings have settled.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 8 28

   * - Quantity
     - Minimum
     - Typical
     - Maximum
     - Unit
     - Source
   * - VDDA current, low range, 32 cycles after settling
     - 7.36 (slow)
     - 12.57
     - 23.46 (fast)
     - uA
     - extracted array, CI (current bench)
   * - VDDA current, high range, settled
     - 63.2 (slow)
     - 106.2
     - 176.5 (fast)
     - uA
     - extracted array, CI (model bench, block run)
   * - VDDD current, low range (17 clock buffers and their pin loads)
     - 9.0 (slow)
     - 14.2
     - 24.2 (fast)
     - uA
     - extracted array, CI (current bench)
   * - VDDA current in power-down
     - 0.40 (slow)
     - 1.71
     - 45.4 (fast)
     - nA
     - extracted array, CI at fast, `signoff sim` powerdown bench at slow and typical
   * - Enable to every ring within 5% of its final frequency, low range
     - 0.49 (fast)
     - 0.77
     - 1.37 (slow)
     - us
     - extracted array, CI at slow, `signoff sim` settle bench at typical and fast
   * - Enable to the first ring edge, low range
     - 0.21 (fast)
     - 0.63
     - 1.20 (slow)
     - us
     - extracted array, CI (model bench, block runs)
   * - Enable to the first ring edge, high range
     - 0.21 (fast)
     - 0.69
     - 1.25 (slow)
     - us
     - extracted array, CI (model bench, block runs)
   * - Reference start-up from enable, to within 5% of its final current
     - 0.50 (fast)
     - 0.66
     - 1.00 (slow)
     - us
     - schematic, CI (startup bench)
   * - Reference start-up from a supply ramp
     - 0.21 (fast)
     - 0.30
     - 0.41 (slow)
     - us
     - schematic, CI (startup bench)
   * - Reference current
     - 134 (slow)
     - 163
     - 210 (fast)
     - nA
     - schematic, CI (startup bench)
   * - Ring frequency, low range (middle ring, nominal chip)
     - 10.28 (slow)
     - 13.00
     - 15.33 (fast)
     - MHz
     - extracted array, CI (current bench)
   * - Ring frequency, high range (median ring, nominal chip, settled)
     - 86.47 (slow)
     - 137.10
     - 181.56 (fast)
     - MHz
     - extracted array, CI (model bench, block runs)
   * - High-to-low frequency ratio, every ring
     - 8.43 (slow)
     - 10.39 to 10.51
     - 11.82 (fast)
     - 
     - extracted array, CI (ratio bench)
   * - Period jitter, low range (estimate from .noise)
     - 168 (fast)
     - 220
     - 303 (slow)
     - ps
     - CI (model bench, noise runs)
   * - Period jitter, high range (estimate from .noise)
     - 10.6 (fast)
     - 14.9
     - 23.0 (slow)
     - ps
     - CI (model bench, noise runs)

At the typical corner a 256-cycle low-range window counts about 416 edges of each ring and a
32-cycle high-range window about 548. The jitter is estimated from the drain current noise of
the starving devices at the ring frequency, taken over the sixth of a period that each device
slews one edge. It moves a count by well under one count over either window (0.02 to 0.04
counts, one sigma, over 32 low-range cycles), so the bit errors below come from the supply and
temperature shifts of the rings and not from noise. ngspice has no periodic noise analysis, and
these figures are estimates.

The model of the analog part was compared with the whole macro on transistors at each corner over
32 low-range and 8 high-range cycles on the nominal chip. Every ring's count agreed within 1
(model bench in CI, extracted array, the limit is 2). On mismatch chip 1 at the typical corner
every ring agreed within 1 as well (`make model-check CORNER=typ SEED=1`).

PUF figures
-----------

Forty mismatch chips (the kit's mismatch sections with seeds 1 to 40, typical process) were
simulated on the schematic at 1.2 V and 27 C and at the four supply and temperature extremes,
with every ring running, and each chip's frequencies were fed to the real-number model, which
drove the RTL in Icarus for one evaluation at each condition with its own jitter seed. Each chip
is enrolled at 1.2 V and 27 C, and bit errors are counted against that enrolment before masking.
An unstable bit is a bit of a chip that differs from its enrolment at one extreme at least. The
within-chip spread is the sigma of the neighbour differences f(i) - f(i+1) over the chip's mean
frequency, averaged over the chips.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Quantity
     - Low range (256 cycles)
     - High range (32 cycles)
     - Limit
   * - Mean inter-chip fractional Hamming distance, 780 pairs
     - 0.496
     - 0.499
     - 0.42 to 0.58
   * - Smallest and largest distance of a pair
     - 0.125, 0.875
     - 0.125, 0.875
     -
   * - Bit-error rate at 1.08 V, 0 C
     - 2.97%
     - 6.09%
     - at most 8% (stretch 4%)
   * - Bit-error rate at 1.32 V, 0 C
     - 1.09%
     - 7.81%
     - at most 8% (stretch 4%)
   * - Bit-error rate at 1.08 V, 70 C
     - 0.94%
     - 5.94%
     - at most 8% (stretch 4%)
   * - Bit-error rate at 1.32 V, 70 C
     - 1.72%
     - 7.34%
     - at most 8% (stretch 4%)
   * - Unstable bits, of 640
     - 34 (5.3%)
     - 100 (15.6%)
     -
   * - Within-chip spread
     - 8.27%
     - 4.31%
     - at least 2%

The low-range figures come from the puf bench in CI, which gave the same figures as `make puf
SEEDS=40 FIRST=1`, and the high-range figures from `make puf SEEDS=40 FIRST=1 RANGE=high`, outside
CI (model fed with schematic mismatch frequencies). The rows in the
limits column bind the low range only, and the high range is given for the production line.
The bit errors come from the rings' own shifts with supply and temperature. The rings of a chip
move together by up to 20% at the extremes, but each by its own amount, with a sigma of 0.72% to
1.37% over the rings of the 40 chips in the low range and 0.76% to 1.44% in the high range, so a
bit flips only where two neighbours start within about 1% of each other. The high range errs
about three times as often as the low range because its within-chip spread is about half as
large (4.31% against 8.27%) while its shifts are not smaller. Its chips are timed over 40 ns,
65 ns to 105 ns after ring_en with the bias already running, at a 0.25 ns step limit that has not
been checked against a finer step.

.. figure:: puf_low_frequency.png

   Each chip's mean ring frequency at the five conditions, and each ring's shift from nominal less
   its chip's mean shift at each extreme (40 chips, low range, schematic, `make puf SEEDS=40
   FIRST=1`, drawn by scripts/plots.py).

.. figure:: puf_low_distance.png

   Fractional Hamming distance of the 780 pairs of chips at 1.2 V and 27 C (model, same run).

.. figure:: puf_low_bit_errors.png

   Bit-error rate at each extreme against the enrolment at 1.2 V and 27 C (model, same run).

Logic
-----

The logic is synthesised from rtl/ on sg13g2_stdcell by the kit's stock OpenROAD flow scripts
(scripts/flow.py with flow/config.mk and flow/rp_logic.sdc). Every ring clock is constrained at
500 MHz and clk at 8 MHz, and each clock-domain crossing has a bounded exception with its reason
in the SDC. The routed design is timed at the slow and the fast Liberty corners with a 5% derate.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow Liberty
     - Fast Liberty
     - Limit
   * - Setup slack
     - 0.117 ns
     - 1.247 ns
     - at least 0
   * - Hold slack
     - 0.155 ns
     - 0.064 ns
     - at least 0
   * - Route violations
     - 0
     -
     - 0

The worst of each row comes from the flow bench in CI, and the split by corner from a separate OpenSTA run on the same routed design and its
extracted parasitics, outside CI. The worst setup paths lie inside the ring counters at the slow
corner. No path joins two ring domains. The logic bench (Icarus testbenches around the model
in both ranges, a saturating ring, a start while busy, a reset in mid-evaluation, and a reset
test that fails on any unknown output) reports 0 failures.

Layout
------

Only the ring array is drawn. It is 242.88 um by 8.10 um, with the 17 slices at a pitch of
12.72 um between a disabled dummy slice at each end, the NMOS and PMOS rows facing each other
across the minimum NWell gap, and vbn, vbp, en and both supplies as straight rails along the
row. The ring nodes carry no capacitor, and the drawn wiring adds 1.25 fF (n1), 1.04 fF (n2) and
0.56 fF (n3) to each. It has zero DRC errors in the kit's deck and matches its netlist in LVS (`signoff run
signoff/rp_array.toml`, CI). Every N+ area outside an NWell lies within 3.84 um of a substrate
tie (scripts/layout_rules.py, LU.b allows 20 um).

.. figure:: rp_array_layout.png

   The left end of the array: the low dummy and rings 0 and 1 (drawn by layout/rp_array_png.py).

Run cost
--------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Run
     - Cost
   * - Whole of `.ci/run` (CI)
     - 395.2 CPU minutes, 61 minutes of wall time on 8 cores
   * - Model bench, three corners (CI)
     - 9,476 s of ngspice analysis time, of which the fast corner 4,211 s
   * - Puf bench, 40 chips (CI)
     - 129 CPU minutes of chips, 4 CPU minutes of Icarus
   * - Whole macro, one high-range evaluation of 8 cycles, fast corner
     - 119,550 timepoints, 2,065 to 2,308 s
   * - Flow bench (OpenROAD, one thread)
     - 239 CPU s
   * - `make puf SEEDS=40 FIRST=1 RANGE=high`
     - 110 CPU minutes of chips, 7 CPU minutes of Icarus
   * - `make model-check CORNER=typ SEED=1`
     - about 58 CPU minutes

The CI figures come from a run with about 20 processes on 8 cores, where ngspice's analysis time
(elapsed) overstates CPU time by up to about half. The README lists every bench.
