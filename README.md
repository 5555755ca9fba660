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

Every figure below comes from the schematic, which means transistors with the kit's computed
junction areas and the estimated wire loads written in the netlists. Nothing is drawn or
extracted yet, and no figure comes from a model. The figures are from the CI run
(`signoff run signoff/rhoprint.toml`), and a figure from another run names its command.

| Row | Limit | Corner | Figure | Source |
|---|---|---|---|---|
| supply_current (analog, low range, 32 cycles) | at most 20 uA | typ | 12.9 uA | schematic, current bench |
| supply_current_stretch | at most 10 uA, stretch | typ, slow, fast | 12.9, 6.3, 32.9 uA (missed at typ and fast) | schematic, current bench |
| powerdown_current | at most 100 nA | fast | 45.8 nA | schematic, powerdown bench |
| enable_settle | at most 2 us | slow | 0.75 us | schematic, settle bench |
| hl_ratio (every ring) | 6 to 14 | typ, slow, fast | 9.95, 8.07, 11.28 | schematic, ratio bench |
| ring_spread (middle ring, 40 seeds) | sigma/mean at least 2% | typ | 6.9% (mean 20.65 MHz, 16.4 to 22.9 MHz) | schematic, spread bench |
| startup (enable, supply ramp) | at most 2 us | typ, slow, fast | 0.76 and 0.30, 1.00 and 0.41, 0.44 and 0.21 us | schematic, startup bench |
| function_typ (2 mismatch chips, 32 cycles) | 0 errors | typ | 0 and 0 (responses 0x05aa and 0x84a9) | schematic, macro bench |
| function (both ranges, 8 cycles) | 0 errors | typ, slow, fast | 0 in each of the 6 runs | schematic, macro bench |
| uniqueness, ber, model_agreement | | | not built | pending |
| logic_bench, logic_setup_slack, logic_hold_slack, logic_route | | | not built | pending |

Other figures of the same runs, for the datasheet:

| Quantity | typ | slow | fast | Source |
|---|---|---|---|---|
| reference current | 163 nA | 134 nA | 211 nA | startup bench |
| middle ring, low range | 21.0 MHz | 16.9 MHz | 23.5 MHz | current bench |
| VDDD current, low range (17 clock buffers and their pin loads) | 20.7 uA | 13.6 uA | 32.4 uA | current bench |
| counts of the middle ring, 8 cycles, low and high range | 21 and 213 | 17 and 138 | 24 and 277 | macro bench |

The fast corner draws 32.9 uA in the low range against 12.9 uA typical, far more than its 12%
higher frequency explains. The stretch row is missed there as well as at the typical corner. A
hand run on the schematic (an ngspice deck outside the project, not committed) of one slice with
its mirror, its clock buffer and an ideal reference at each corner's current, with the buffer's output inverter on a supply of its own, put most of the difference in
that inverter: 1.25 uA at the fast corner against 0.24 uA typical, while the ring went from
0.37 uA to 0.61 uA. It is crowbar current on the slow edge of the buffer's middle node, and it
is the first item for the stretch row.

`make sim RANGE=low CORNER=typ CYCLES=32` counts 84 on every ring of the nominal chip, because 32 cycles of
the 8 MHz clock are 4 us and the low-range rings run near 20 MHz. The specification's
low-range window of 256 cycles gives 673 on every ring of the nominal chip, with no response bit
in error (`make sim RANGE=low CORNER=typ CYCLES=256`, 1,653 CPU seconds and 30 minutes beside the
CI run).

## Use

Two commands serve the project. On a fresh machine they do their own set-up.

```
make sim RANGE=low CORNER=typ CYCLES=32   # whole macro on transistors for one window: 17 counts and the response
make test                                 # everything that CI runs (.ci/run calls it)
```

RANGE is low or high, CORNER is typ, slow or fast, and CYCLES is 1 to 511. Any other value
stops with a message before anything is simulated. `make sim` runs the macro bench (benches/macro.sp)
through signoff on the nominal chip, with no mismatch, and prints a table of the counts, the
response and the number of response bits that disagree with the counts. Every ring of the
nominal chip counts the same, so its response is 0x0000. The two mismatch chips of the
function_typ row give real fingerprints (0x05aa for the first seed).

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
| logic | rtl/*.sv | rp_seq, rp_counter, rp_compare, rp_readout, and rp_logic, which is also the d_cosim top |

The unit starving current is 165 nA at 27 C, below the 220 nA of the first estimate, because
each stage of this ring conducts through both halves during its slow input edge. A hand run of
one slice on the schematic (not committed), with an ideal 250 nA reference, ran at 30.7 MHz. The design failures met on the way are in doc/failures.rst, and the design
review of the plan and of these changes is in doc/design_review.rst.

## Benches and CPU cost

Each bench is a plain ngspice deck in benches/, run by signoff with the kit's models at each
corner of its rows. Python post scripts (scripts/measure.py) turn the waveforms of settle, ratio,
spread and macro into figures. The CPU times below are those of the CI run, sampled from the
process table every 10 s, with 8 runs in parallel on 8 cores (and two `make sim` runs beside
them), so they are about twice the time of a run on an idle machine.

| Bench | Runs in CI | CPU per run | CPU in all |
|---|---|---|---|
| macro, low range, 8 cycles (function) | 3 | 222 to 269 s | 742 s |
| macro, high range, 8 cycles (function) | 3 | 605 to 1307 s | 2830 s |
| macro, low range, 32 cycles, 2 chips (function_typ) | 2 | 1612 to 1673 s | 3285 s |
| spread, one frequency run a seed | 40 | 32 to 48 s | 1602 s |
| ratio | 3 | 251 to 502 s | 1206 s |
| current | 3 | 169 to 215 s | 578 s |
| settle | 1 | 107 s | 107 s |
| powerdown | 1 | 71 s | 71 s |
| startup | 3 | under 10 s | 12 s |
| planted faults (startup at 3 corners, one Icarus bench) | 2 | | 9 s of wall time |

The whole of `.ci/run` took 179 CPU minutes and 38.6 minutes of wall time on 8 cores, against an
aim of 30 minutes. The high-range macro run at the fast corner (1307 s) and the low-range
32-cycle macro runs are the longest single runs, and they set the wall time. One high-range
macro run and one frequency run are the two timed items: 605 to 1307 CPU seconds and 32 to 48
CPU seconds. `make sim RANGE=low CORNER=typ CYCLES=32` took 408 CPU seconds and 8.3 minutes.
