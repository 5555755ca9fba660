rhoprint datasheet
==================

rhoprint is a ring-oscillator physical unclonable function macro for IHP SG13G2. It returns a
16-bit device fingerprint for each evaluation from about 12 uA of analog supply current, at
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
     - 8 MHz bench clock through an evaluation, up to 40 MHz outside one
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
     - frozen count of ring sel, loaded at the clk edge after sel changes

Operation
---------

The host holds rst_n low at power-up, releases it, and raises start with range and cycles set.
The logic takes the start edge on the third clk edge after rst_n rises at the earliest, and a
start held high across reset is not an edge. The evaluation then runs the steps below, and done
rises with resp valid. The counts stay frozen through done and idle, and any of them can be read
on count by setting sel, which count follows at the next clk edge. The next start clears the
counters and begins again.

The evaluation, from the accepted start edge to done, counts cycles of the 8 MHz clock, because the
settle step, the window and the flush are timed in them. Outside it, for reset, the start edge and
the readout, clk may run at up to 40 MHz, and an input may change up to 20 ns after a clk edge.
The logic is timed for that (flow/rp_logic.sdc). Reading all 17 counts then takes 0.43 us instead
of 2.1 us, although the testbenches keep clk at 8 MHz throughout.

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
at a rail. A ring that counts to 4095 holds there and raises sat with done. The high range takes
windows of up to 96 cycles. The fastest high-range ring of mismatch chips 1 to 3 at the fast
corner ran at 290 MHz (chip bench on the extracted array, outside CI), which counts about 3,480
in 96 cycles.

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
   * - clk frequency, evaluation
     -
     - 8
     -
     - MHz
   * - clk frequency, reset, start and readout
     -
     -
     - 40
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
     - 6.82 (slow)
     - 12.18
     - 26.00 (fast)
     - uA
     - extracted array, CI (current bench)
   * - VDDA current, high range, settled
     - 76.7 (slow)
     - 121.7
     - 196.3 (fast)
     - uA
     - extracted array, CI (model bench, block run)
   * - VDDD current, low range (17 clock buffers and their pin loads)
     - 14.0 (slow)
     - 23.5
     - 45.5 (fast)
     - uA
     - extracted array, CI (current bench)
   * - VDDD current, high range
     - 124.9 (slow)
     - 203.8
     - 319.4 (fast)
     - uA
     - extracted array, CI (model bench, block run)
   * - VDDA current in power-down
     -
     -
     - 52.7 (fast)
     - nA
     - extracted array, CI
   * - Enable to every ring within 5% of its final frequency, low range
     -
     -
     - 1.62 (slow)
     - us
     - extracted array, CI (settle bench)
   * - Enable to the first ring edge, low range
     - 205 (fast)
     - 699
     - 1411 (slow)
     - ns
     - extracted array, CI (model bench, block runs)
   * - Enable to the first ring edge, high range
     - 48 (fast)
     - 312
     - 918 (slow)
     - ns
     - extracted array, CI (model bench, block runs)
   * - Reference start-up from enable, to within 5% of its final current
     - 0.68 (typ)
     - 0.68
     - 1.00 (slow, fast)
     - us
     - schematic, CI (startup bench)
   * - Reference start-up from a supply ramp
     - 0.27 (fast)
     - 0.35
     - 0.36 (slow)
     - us
     - schematic, CI (startup bench)
   * - Reference current
     - 98.6 (slow)
     - 120.0
     - 154.9 (fast)
     - nA
     - schematic, CI (startup bench)
   * - Ring frequency, low range (middle ring, nominal chip)
     - 16.04 (slow)
     - 20.74
     - 25.38 (fast)
     - MHz
     - extracted array, CI (current bench)
   * - Ring frequency, high range (median ring, nominal chip, settled)
     - 142.9 (slow)
     - 207.0
     - 277.6 (fast)
     - MHz
     - extracted array, CI (model bench, block runs)
   * - High-to-low frequency ratio, every ring
     - 8.95 (slow)
     - 9.98 to 9.99
     - 10.90 (fast)
     -
     - extracted array, CI (ratio bench)
   * - Period jitter, low range (estimate from .noise)
     - 146 (fast)
     - 198
     - 273 (slow)
     - ps
     - CI (model bench, noise runs)
   * - Period jitter, high range (estimate from .noise)
     - 7.3 (fast)
     - 10.4
     - 15.6 (slow)
     - ps
     - CI (model bench, noise runs)

At the typical corner a 256-cycle low-range window counts about 664 edges of each ring and a
32-cycle high-range window about 828. The noise of a count is estimated from .noise of the
starving devices on the running bias lines. The period jitter takes their drain current noise at the
ring frequency over the sixth of a period that each device slews one edge. A bit error compares a
read with an enrolment made a time tau earlier, and a count passes in full every wander slower than
its window, so the count difference of a neighbour pair is also integrated from 1/tau up, with the
devices' own noise (the bias lines' noise moves every ring alike), a 1/f part fitted below a tenth
of the ring frequency and a white floor. Each ring's fractional frequency noise is taken as a
twelfth of the sum of one NMOS and one PMOS device's fractional current noise densities for flicker,
and as half of that sum for white noise, which reaches the ring only while a device conducts.

.. list-table:: Count sigma of a neighbour pair between enrolment and read (estimates from .noise)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Range, corner
     - Flicker, 1 s
     - Flicker, 1 day
     - Flicker, 10 years
     - White
   * - low, typical
     - 1.29
     - 1.92
     - 2.27
     - 0.21
   * - low, slow
     - 1.14
     - 1.69
     - 2.00
     - 0.20
   * - low, fast
     - 1.38
     - 2.04
     - 2.41
     - 0.21
   * - high, typical
     - 0.84
     - 1.19
     - 1.38
     - 0.12

The figures come from the model bench's noise runs in CI. The shifts that set the bit errors are
larger: between 1.2 V 27 C and 1.08 V 0 C each ring moves by its own amount with a sigma of 0.58%
(`make mc SEEDS=4`), about 5.4 counts on a neighbour pair in the low-range window. Added in
quadrature, ten years of flicker noise at the typical corner raise that by about 8%, so the bit
errors come mainly from the supply and temperature shifts of the rings. ngspice has no periodic
noise analysis, and these figures are estimates.

The model of the analog part was compared with the whole macro on transistors at each corner over
32 low-range and 8 high-range cycles on the nominal chip (model bench in CI, extracted array, the
limit is 2): the largest difference of a ring's count was 0 and 1 at the typical corner, 0 and 0
at the slow corner and 1 and 1 at the fast corner (low and high range), and the macro bench's own
check of those transistor runs found 0 errors.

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
   :widths: 50 20 30

   * - Quantity
     - Low range (256 cycles)
     - Limit
   * - Mean inter-chip fractional Hamming distance, 780 pairs
     - 0.500
     - 0.42 to 0.58
   * - Smallest and largest distance of a pair
     - 0.062, 0.875
     -
   * - Bit-error rate at 1.08 V, 0 C
     - 4.06%
     - at most 8% (stretch 4%)
   * - Bit-error rate at 1.32 V, 0 C
     - 1.41%
     - at most 8% (stretch 4%)
   * - Bit-error rate at 1.08 V, 70 C
     - 1.41%
     - at most 8% (stretch 4%)
   * - Bit-error rate at 1.32 V, 70 C
     - 2.19%
     - at most 8% (stretch 4%)
   * - Unstable bits, of 640
     - 41 (6.4%)
     -
   * - Within-chip spread
     - 7.66%
     - at least 2%

The figures come from the puf bench in CI (model fed with schematic mismatch frequencies). The
high range was not rerun on this design, and its figures are not given. The bit errors come from
the rings' own shifts with supply and temperature. The rings of a chip move together by up to
13% at the extremes, but each by its own amount, with a sigma of 0.6% to 0.9% over the rings and
chips (`make mc SEEDS=4`, schematic), so a bit flips only where two neighbours start within about
1% of each other. The worst extreme is 1.08 V and 0 C, where the reference current is lowest.

.. figure:: puf_low_frequency.png

   Each chip's mean ring frequency at the five conditions, and each ring's shift from nominal less
   its chip's mean shift at each extreme (40 chips, low range, schematic, the puf bench in CI,
   drawn by scripts/plots.py).

.. figure:: puf_low_distance.png

   Fractional Hamming distance of the 780 pairs of chips at 1.2 V and 27 C (model, same run).

.. figure:: puf_low_bit_errors.png

   Bit-error rate at each extreme against the enrolment at 1.2 V and 27 C (model, same run).

Logic
-----

The logic is synthesised from rtl/ on sg13g2_stdcell by the kit's stock OpenROAD flow scripts
(scripts/flow.py with flow/config.mk and flow/rp_logic.sdc). Every ring clock is constrained at
500 MHz and clk at 40 MHz, and each clock-domain crossing has a bounded exception with its reason
in the SDC. The routed design is timed at the slow and the fast Liberty corners with a 5% derate.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Worst of slow and fast Liberty
     - Limit
   * - Setup slack
     - 0.079 ns
     - at least 0
   * - Hold slack
     - 0.065 ns
     - at least 0
   * - Route violations
     - 0
     - 0

The figures come from the flow bench in CI. With clk at 125 ns a separate OpenSTA run on the
routed design had split them by corner (setup slack 0.117 ns slow and 1.247 ns fast, hold slack
0.155 ns slow and 0.064 ns fast), and that split was not rerun with clk at 25 ns. The worst setup paths lie inside the ring counters at the slow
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
     - 411.7 CPU minutes, 76.2 minutes of wall time on 8 cores (432.8 and 79.5 in the run before, of
       the same circuits, benches and logic), against a budget of 190 CPU minutes
   * - Model bench, high-range macro run of the nominal chip, 8 cycles (CI)
     - 128,983 to 129,014 timepoints at each corner
   * - Model bench, high-range block run, 3.2 us (CI)
     - 64,016 to 64,018 timepoints at each corner
   * - Puf bench, 40 chips (CI)
     - 111.6 to 137.5 CPU s a chip, 8 chips at once beside other benches
   * - Flow bench (OpenROAD, one thread, CI)
     - 398 CPU s
   * - `make mc SEEDS=4 RANGE=low`
     - 87.7 to 95.1 CPU s a chip over five conditions, 597 timepoints a condition (earlier run)

The README lists every bench with its timepoints and analysis time in the CI run of 411.7 CPU
minutes.
