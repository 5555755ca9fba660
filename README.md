# rhoprint

rhoprint is a ring-oscillator physical unclonable function macro for IHP SG13G2. Seventeen
current-starved three-stage rings run for a window of the 8 MHz bench clock, each ring drives
its own 12-bit saturating counter, and bit i of the 16-bit response is 1 when ring i counted
more than ring i+1. Every starving transistor works in weak inversion and is biased from a PTAT
beta multiplier on rppd, so the threshold mismatch of the starving devices sets the order of the
rings, and supply and reference current cancel in every comparison. The macro runs from 1.08 V
to 1.32 V and from 0 C to 70 C. The low range (near 20 MHz, 256 cycles) serves authentication in
the field, and the high range (near 200 MHz, 32 cycles) is read in production test.

```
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
```

## Results

Every figure below comes from the schematic (transistors with estimated wire loads and the
kit's computed junction areas). Nothing is drawn or extracted yet, and no figure comes from a
model. The runs are `signoff run signoff/rhoprint.toml` (CI) and
`signoff sim signoff/rhoprint.toml BENCH --corner CORNER`.

RESULTS_TABLE

## Use

Two commands serve the project. On a fresh machine they do their own set-up.

```
make sim RANGE=low CORNER=typ CYCLES=32   # whole macro on transistors for one window: 17 counts and the response
make test                                 # everything that CI runs (.ci/run calls it)
```

RANGE is low or high, CORNER is typ, slow or fast, and CYCLES is 1 to 511. Any other value
stops with a message before anything is simulated. `make sim` runs the macro bench (benches/macro.sp)
through signoff and prints a table of the counts, the response and the number of response bits
that disagree with the counts.

The other targets of the specification (`make mc`, `make puf`, `make layout`, `make drc`,
`make lvs`, `make pex` and `make model-check`) are not built yet. They stop with an error and
are listed in signoff/pending.

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 PDK under
PDK_ROOT, Icarus Verilog 13, Yosys with read_slang, Python 3 with NumPy and pytest, and
`signoff`, the sign-off command that judges every row of the specification. `signoff run`
ends in one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which CI prints at the end of its run.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | analog supply, 1.08 V to 1.32 V |
| VDDD | supply | logic supply, same level as VDDA |
| VSS | ground | common ground |
| clk | input | 8 MHz bench clock |
| rst_n | input | asynchronous reset, active low, drops both enables at once |
| start | input | a rising edge sampled on clk starts one evaluation, and is ignored while busy |
| range | input | 0 low range, 1 high range, sampled at start |
| cycles[8:0] | input | window length in clk cycles, sampled at start, 0 counts as 1 |
| sel[4:0] | input | ring whose count is shown on count, 17 to 31 read 0 |
| resp[15:0] | output | response, valid while done is high |
| done | output | high from the end of an evaluation until the next start |
| sat | output | with done, at least one counter reached 4095 |
| count[11:0] | output | frozen count of ring sel, one clk cycle after sel changes |

An evaluation takes one clear cycle, 16 settle cycles, the window, 4 flush cycles, one stop
cycle (ring_en low while bias_en stays high, so every buffer finishes its edge while biased)
and one compare cycle. The start edge is taken on the third clk edge after rst_n rises at the
earliest, and a start held high across reset is not an edge.

## Design

| Block | File | Contents |
|---|---|---|
| rp_bias | spice/rp_bias.sp | beta multiplier, K = 8, NMOS drain cascodes, twelve rppd segments (about 375 kohm), start-up injector, power-down clamps |
| rp_mirror | spice/rp_mirror.sp | 4u/4u input diode and bank (1 unit, or 12 in the high range), vbn and vbp diodes built as 4 by 4 stacks of the 0.5/0.5 starving device |
| rp_ring | spice/rp_ring.sp | starved NAND and two starved inverters, one starving NMOS and PMOS a stage, 2.1 fF MIM load on each ring node, restoring buffer, enable clamps |
| rp_array | spice/rp_array.sp | 17 slices and a disabled dummy at each end (generated by scripts/gen_netlists.py) |
| rp_analog | spice/rp_analog.sp | bias, mirror and array |
| rp_macro | spice/rp_macro.sp | analog part with the enable drivers and one sg13g2_buf_1 clock buffer on each ro (generated by scripts/gen_netlists.py) |
| logic | rtl/*.sv | rp_seq, rp_counter, rp_compare, rp_readout, rp_logic, and rp_logic_cosim for d_cosim |

The unit starving current is 165 nA at 27 C, below the 220 nA of the first estimate, because
each stage of this ring conducts through both halves during its slow input edge and the ring ran
at 30 MHz at 250 nA. The design failures met on the way are in doc/failures.rst, and the design
review of the plan and of these changes is in doc/design_review.rst.

## Benches and CPU cost

CPU_TABLE
