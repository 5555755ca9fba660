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
    | on rppd,  ibias  x1 or x12    ----> ring 0  buf  ro0 -----> buf_1, 2-FF window sync,   |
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
