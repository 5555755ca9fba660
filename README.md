# rhoprint

rhoprint is a ring-oscillator physical unclonable function macro for IHP SG13G2. Seventeen
current-starved three-stage rings run for a window of the 8 MHz bench clock, each ring drives
its own 12-bit saturating counter, and bit i of the 16-bit response is 1 when ring i counted
more than ring i+1. Every starving transistor works in weak inversion and is biased from a PTAT
beta multiplier on rppd, so the threshold mismatch of the starving devices sets the order of the
rings. Supply and reference current move every ring of a chip together, but not exactly: over
the supply and temperature extremes each ring moves by its own amount with a sigma of 0.6% to
0.9%, against a spread of about 7% between neighbours (`make mc SEEDS=4`, schematic, below). The
macro runs from 1.08 V to 1.32 V and from 0 C to 70 C. The low range (256 cycles) serves
authentication in the field and the high range (32 cycles) is read in production test. On the
extracted array at the typical corner the middle ring runs at 20.74 MHz in the low range and
207.0 MHz in the high range, from 12.18 uA of analog supply current (CI, current and
model benches).

```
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
```

## Results

The figures below come from the schematic (transistors with the kit's computed junction areas),
from the extracted ring array, or from the real-number model, as the Source column says. Every
bench that places rp_array simulates its extracted netlist, with the bias, the mirror and the
standard cells as schematics. The spread bench and the chip bench of `make mc` and `make puf`
place rp_ring themselves and stay schematic. Figures name the run that made them: CI is
`signoff run` in a run of .ci/run on a fresh clone with an empty HOME on 8 cores, and a single
bench is `signoff sim signoff/rhoprint.toml BENCH --corner CORNER`. Every figure marked CI in this
file comes from the CI run of the present code that printed 411.7 CPU minutes
(Benches and CPU cost), in which both configurations, rhoprint and rp_array, printed SIGNOFF PASS
and the four planted faults of rhoprint and the one of rp_array were caught.

| Row | Limit | Corner | Figure | Source |
|---|---|---|---|---|
| supply_current (analog, low range, 32 cycles) | at most 20 uA | typ | 12.18 uA | extracted array, CI (current bench) |
| supply_current_stretch | at most 10 uA, stretch | typ, slow, fast | 12.18, 6.82, 26.00 uA (missed at typ and fast) | extracted array, CI |
| powerdown_current | at most 100 nA | fast | 52.7 nA | extracted array, CI |
| enable_settle | at most 2 us | slow | 1.62 us | extracted array, CI |
| hl_ratio (every ring) | 6 to 14 | typ, slow, fast | 9.98 to 9.99, 8.95 to 8.96, 10.89 to 10.90 | extracted array, CI |
| ring_spread (middle ring, 40 seeds) | sigma/mean at least 2% | typ | 9.45% (mean 25.87 MHz, 21.04 to 33.96 MHz) | schematic, CI (spread bench) |
| startup (enable, supply ramp) | at most 2 us | typ, slow, fast | 0.68 and 0.35, 1.00 and 0.36, 1.00 and 0.27 us | schematic, CI |
| function_typ (2 mismatch chips, 32 cycles) | 0 errors | typ | 0 and 0 (responses 0x961e and 0x20d2), every count equal to its edge count | extracted array, CI (macro bench) |
| function (model bench's macro runs, 32 low-range and 8 high-range cycles) | 0 errors | typ, slow, fast | 0, 0 and 0 | extracted array, CI (model bench) |
| model_agreement (every ring, 32 low-range and 8 high-range cycles, nominal chip) | at most 2 counts | typ, slow, fast | 1, 0 and 1 (low 0, 0, 1, high 1, 0, 1) | model against the extracted array, CI (model bench) |
| low_range_frequency (the project's own row, median ring, settled) | 18 to 22 MHz | typ | 20.74 MHz | extracted array, CI (model bench, block run) |
| high_range_frequency (the project's own row, median ring, settled) | 180 to 220 MHz | typ | 207.0 MHz | extracted array, CI (model bench, block run) |
| uniqueness (mean inter-chip distance, 780 pairs) | 0.42 to 0.58 | typ | 0.500 (0.062 to 0.875) | model fed with schematic mismatch frequencies, CI (puf bench) |
| ber (worst extreme, before masking) | at most 8% | typ | 4.06% at 1.08 V 0 C (1.41%, 1.41% and 2.19% at the other three) | model, CI (puf bench) |
| ber_stretch | at most 4%, stretch | typ | 4.06%, missed (not measured at slow and fast, where the puf bench stops because its chips are drawn at typical process) | model, CI |
| within_chip_spread (the project's own row) | at least 2% | typ | 7.66% | schematic, CI (puf bench) |
| logic_bench (Icarus testbenches of the RTL around the real-number model) | 0 failures | typ | 0 | RTL, CI (logic bench) |
| logic_setup_slack, logic_hold_slack, logic_route (500 MHz ring clocks, slow and fast Liberty, 5% derate, routed) | at least 0 ns, at least 0 ns, 0 | typ | 0.079 ns, 0.065 ns, 0 | OpenROAD flow, CI (flow bench) |

Other figures of the same runs, for the datasheet:

| Quantity | typ | slow | fast | Source |
|---|---|---|---|---|
| reference current | 120.0 nA | 98.6 nA | 154.9 nA | schematic, CI (startup bench) |
| middle ring, low range | 20.74 MHz | 16.04 MHz | 25.38 MHz | extracted array, CI (current bench) |
| median ring, low range, settled from enable | 20.74 MHz | 16.05 MHz | 25.38 MHz | extracted array, CI (model bench, block runs) |
| median ring, high range, settled from enable | 207.0 MHz | 142.9 MHz | 277.6 MHz | extracted array, CI (model bench, block runs) |
| VDDD current, low range (17 clock buffers and their pin loads) | 23.5 uA | 14.0 uA | 45.5 uA | extracted array, CI (current bench) |
| VDDA current, high range, settled | 121.7 uA | 76.7 uA | 196.3 uA | extracted array, CI (model bench, block runs) |
| VDDD current, high range | 203.8 uA | 124.9 uA | 319.4 uA | extracted array, CI (model bench, block runs) |
| enable to first ring edge, low and high range | 699 and 312 ns | 1411 and 918 ns | 205 and 48 ns | extracted array, CI (model bench, block runs) |
| period jitter, low and high range (estimate from .noise) | 198 and 10.4 ps | 273 and 15.6 ps | 146 and 7.3 ps | CI (model bench, noise runs) |
| count sigma of a neighbour pair, low range, flicker at 1 s, 1 day, 10 years, and white (estimate) | 1.29, 1.92, 2.27, 0.21 | 1.14, 1.69, 2.00, 0.20 | 1.38, 2.04, 2.41, 0.21 | CI (model bench, noise runs) |
| the same, high range | 0.84, 1.19, 1.38, 0.12 | 0.66, 0.94, 1.09, 0.11 | 1.00, 1.41, 1.64, 0.13 | CI (model bench, noise runs) |

The schematic array runs faster than the drawn one. The schematic carries no wire loads, because
the array is drawn, and each of its ring nodes carries only device capacitance. The drawn slice
adds 1.25 fF (n1), 1.04 fF (n2) and 0.56 fF (n3) of wiring, so the nominal schematic chip runs
at 25.61 MHz where the extracted array runs at 20.74 MHz (current bench at the typical
corner, `--schematic` against CI), and draws 12.67 uA against 12.18 uA. Every slice is drawn
alike, so to first order the wiring slows every ring of a chip by the same share. The PUF figures
come from the schematic chips, which have not been compared ring by ring with extracted ones.

`make mc SEEDS=4 RANGE=low` on chips 1 to 4 (schematic):

| Quantity | Figure |
|---|---|
| mean ring frequency at nominal | 25.20 MHz |
| spread across chips, sigma/mean of each ring, mean over rings | 5.22% (2.43% to 9.96%) |
| within-chip figure, sigma of f(i) - f(i+1) over the mean | 6.83% (4.89% to 8.83%) |
| draw check, repeated nominal run against the first | identical on every chip |

Each ring's shift from nominal, mean and sigma over rings and chips:

| Condition | Mean | Sigma |
|---|---|---|
| 1.08 V, 0 C | -6.90% | 0.58% |
| 1.32 V, 0 C | -7.94% | 0.56% |
| 1.08 V, 70 C | +13.14% | 0.86% |
| 1.32 V, 70 C | +8.91% | 0.79% |

The supply and the reference current move every ring of a chip together by up to 13%, but not by
exactly the same amount: each ring moves by its own amount with a sigma of 0.6% to 0.9%, against
a within-chip spread of about 7%. That spread of shifts is what flips a bit at an extreme.

`make isolation SEED=n` times every ring of chip n of `make mc` from 1.0 us to 2.5 us with all 17
running and again alone, and checks that every run draws the chip bench's own offsets. It was not
rerun on the final slice. On the slice with 0.4u switches and the switch next to the ring node,
chip 2 gave rings up to 0.209% slower with all 17 running than alone (ring 13, schematic). On the
slice with MIM loads the earlier isolation deck, whose draw was not chip 1 of `make mc`, gave
0.085% (ring 12), and 10.2% before the bias lines were decoupled.

The ratio bench runs the nominal chip. hl_ratio was also taken with mismatch, from the chip bench
(scripts/chip.py, both ranges, the window lengthened to 400 ns in the low range) run on the
extracted array with the kit's mismatch sections of the slow corner (mos_ss_mismatch,
res_wcs_mismatch, cap_wcs_mismatch) and of the fast corner, at the corner's own supply and
temperature, on chips 1 to 3 (hand runs outside CI, the probe renamed to the extracted node):

| Corner | Chip | Low range | High range | Ratio, every ring |
|---|---|---|---|---|
| slow, 1.08 V, 0 C | 1 | 13.61 to 17.35 MHz | 132.4 to 144.2 MHz | 8.31 to 9.74 |
| slow, 1.08 V, 0 C | 2 | 15.11 to 17.31 MHz | 139.8 to 149.1 MHz | 8.53 to 9.40 |
| slow, 1.08 V, 0 C | 3 | 14.78 to 19.09 MHz | 137.5 to 154.2 MHz | 8.08 to 9.44 |
| fast, 1.32 V, 70 C | 1 | 23.11 to 27.83 MHz | 261.8 to 279.2 MHz | 9.90 to 11.33 |
| fast, 1.32 V, 70 C | 2 | 23.92 to 27.12 MHz | 272.1 to 283.6 MHz | 10.37 to 11.38 |
| fast, 1.32 V, 70 C | 3 | 24.12 to 28.97 MHz | 273.5 to 290.3 MHz | 10.02 to 11.45 |

Every ring stays inside the 6 to 14 of hl_ratio. The fastest high-range ring, 290 MHz, counts
about 3,480 in a 96-cycle window, below the counters' 4,095.

A supply dip of VDDA to 0.6 V for 1 us with bias_en high is below the specified supply. The
startup bench runs it and reports it without a row (schematic, CI): the reference fell to 5.9 nA at the slow corner and came back within 5% 0.37 us after the supply
returned (12.3 nA and 0.32 us at the typical corner, 111 nA and 0.41 us at the fast corner), so an
evaluation that overlaps such a dip counts short, and the next one is correct. The crossings of
process, passives, supply and temperature are in doc/crossings.rst, measured on an earlier design
and not rerun.

## Use

Two commands serve the project. On a fresh machine they do their own set-up: every make target
installs the Python packages that its scripts import (numpy and gdstk) where they are missing,
and builds the logic image and the layout that it simulates.

```
make sim RANGE=low CORNER=typ CYCLES=32   # whole macro on transistors for one window: 17 counts and the response
make test                                 # everything that CI runs (.ci/run calls it)
```

RANGE is low or high, CORNER is typ, slow or fast, CYCLES is 1 to 511, and SEED is 0 (the
nominal chip, the default) or a mismatch chip from 1 up. Any other value stops with a message
before anything is simulated. `make sim` runs the macro bench (benches/macro.sp) and prints each
ring's count beside the rising edges of its clock-buffer output inside the window, then the
response and the number of errors. It fails when a response bit disagrees with the counts, or
when a ring counted 0 or more than 2 away from its edges. SEED=0 runs the nominal chip through
`signoff sim`. SEED=n runs chip n alone: the kit's mismatch sections of the corner with
`.option seed=n`, on the extracted array of `make pex`. Chip n of `make sim` is a draw of the
extracted netlist, so it is not the same chip as chip n of `make mc` and `make puf`, which draw
the schematic array.

Every ring of the nominal chip counts the same, so its response is 0x0000. A mismatch chip gives
a real fingerprint. `make sim RANGE=low CORNER=typ CYCLES=32 SEED=1` (chip 1
alone on the extracted array, 58,540 timepoints, 2,164 s of ngspice analysis time beside a CI run
on the same machine) printed:

| Ring | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Count | 76 | 85 | 83 | 79 | 77 | 74 | 75 | 78 | 86 | 87 | 83 | 77 | 89 | 77 | 83 | 92 | 85 |
| Edges | 76 | 85 | 83 | 79 | 77 | 74 | 75 | 78 | 86 | 87 | 83 | 77 | 89 | 77 | 83 | 92 | 85 |
| Bit | 0 | 1 | 1 | 1 | 1 | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 1 | 0 | 0 | 1 | |

The response was 0x961e with 0 errors. The 32-cycle window counts only about 80 at 20 MHz, so
neighbours one or two counts apart are common. The specified 256-cycle window counts about eight
times as many.

Other targets:

| Command | What it does |
|---|---|
| `make mc SEEDS=40 RANGE=low` | mismatch chips of the analog part, described below (FIRST= for the first seed, JOBS= for fewer at once, RANGE=high too) |
| `make isolation SEED=1` | each ring of chip 1 of `make mc` with all 17 running against the same ring alone, 18 runs |
| `make layout` | draws the ring array into build/layout/rp_array.gds |
| `make drc` | the kit's DRC through signoff, then scripts/layout_rules.py (LU.b and wide-metal spacing) |
| `make lvs` | LVS of the drawn array through signoff |
| `make pex` | extracts the array with `signoff extract` into build/extracted/rp_array.spice |
| `make puf SEEDS=40 FIRST=1` | uniqueness, bit-error rate at each extreme and the unstable bits, from the model fed with mismatch chips (RANGE=high for the high range, JOBS= for fewer at once) |
| `make model-check CORNER=typ` | model and transistor counts of every ring, both ranges, on the nominal chip at CORNER, or with SEED=n on mismatch chip n at the typical corner |

`make mc` simulates mismatch chips of the analog part (spice/rp_macro.sp with its clock buffers
on VDDD), one ngspice process a chip and one chip a core. Chip n takes the kit's mismatch
sections (mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch) with `.option seed=n`, and chip
0 is the nominal chip. Each chip starts from the bias operating point, raises ring_en at 5 ns and
times every ring from 205 ns to 405 ns (65 ns to 105 ns in the high range) at 1.2 V and 27 C and
at 1.08 V and 1.32 V at 0 C and 70 C, and `make mc` runs 1.2 V and 27 C again. The repeated run
must give the same frequencies within 1e-4, which shows that the mismatch draw was kept. The
frequencies by chip, condition and ring go to build/mc/RANGE/freq.txt, and the command prints
the spread across chips, the within-chip figure, each chip's CPU time over its five conditions
and its draw check, and each ring's shift at each extreme. It exits non-zero when a chip fails.
SETTLE= and WINDOW= change the timing, and the window must hold three rising edges of the
slowest ring.

The rings are timed on the buffer's middle node, so the counter clocks only load the rings. In
the low range each counter clock carries 10 pF more than its 40 fF of flip-flop pins, which
slows the clock buffers' edges from 0.2 ns to tens of ns: those edges, 34 each ring period from
17 rings out of step, had set most timepoints and caused nearly every rejected step. In a
reltol=1e-4 run of chip 1 the load moved a ring by 0.007% at most. The low range then runs
trapezoidal integration with a trace of damping (xmu 0.47) at a 0.7 ns cap, and the high range
runs xmu 0.49 at 0.25 ns with no added load. The settle of 200 ns is set by the bias lines:
against a 405 ns to 805 ns window, chip 1 read 0.57% fast from 100 ns to 200 ns after ring_en and
0.12% fast from 200 ns to 400 ns. Both benches were compared with a tight reference (no clock
loads, reltol=1e-4 at 0.175 ns) on chips 1 and 2 at every condition, the earlier bench being the
one with a 1 ns cap and no clock loads:

| Condition | Earlier bench, chip 1 | This bench, chip 1 | Earlier bench, chip 2 | This bench, chip 2 |
|---|---|---|---|---|
| 1.2 V, 27 C | 0.081%, 0.045% | 0.040%, 0.016% | 0.111%, 0.060% | 0.030%, 0.010% |
| 1.08 V, 0 C | 0.119%, 0.077% | 0.092%, 0.039% | 0.139%, 0.070% | 0.083%, 0.040% |
| 1.32 V, 0 C | 0.187%, 0.058% | 0.060%, 0.020% | 0.133%, 0.062% | 0.024%, 0.012% |
| 1.08 V, 70 C | 0.089%, 0.037% | 0.045%, 0.019% | 0.064%, 0.041% | 0.037%, 0.015% |
| 1.32 V, 70 C | 0.119%, 0.065% | 0.058%, 0.016% | 0.122%, 0.059% | 0.045%, 0.014% |

Each cell gives the largest and the mean distance of a ring from the reference. The reference
and both benches give the same responses at nominal and at every extreme (0xd5b4 for chip 1 and
0x2552 for chip 2). The earlier bench took 159 CPU s a chip over five conditions and this one
84 CPU s, against a budget of 45, which is listed in signoff/pending. In the high range, ring 8
of chip 1 read 222.837 MHz at the 0.25 ns cap and 223.062 MHz at 0.0625 ns (-0.10%, every ring
within 0.18%).

`make puf` runs the chip bench on chips FIRST to FIRST+SEEDS-1 into build/puf/RANGE, with the
five conditions and no repeat, then feeds every chip's frequencies at nominal and at each extreme
to the real-number model (model/rp_analog_model.sv), which drives the unchanged RTL in Icarus for
one evaluation of 256 cycles (low range) or 32 cycles (high range). Each chip is enrolled at
1.2 V and 27 C in each range separately. The model's enable delay, settling and jitter come from
block runs of the nominal schematic array at 1.2 V and 27 C (scripts/model_runs.py), and each
evaluation draws its own fixed jitter seed. The command prints each chip's responses, then
hd_mean (mean fractional Hamming distance over every pair of chips at nominal), ber_max and the
bit-error rate at each extreme (bits that differ from the chip's enrolment, before masking),
unstable_bits (chip bits that flip at any extreme) and within_chip_spread. It exits non-zero when
any simulation fails. The puf bench in CI runs the same command on chips 1 to 40 in the low
range.

`make model-check` runs the model bench (scripts/model_bench.py, with the block runs and the
model's evaluation of scripts/model_runs.py). Block runs of the analog part (the reference, the
mirror, the array and the counter clock buffers), started with both enables low as an evaluation
starts, give each ring's settled frequency, the enable delay and the settling. A .noise run of the
starving devices on the running bias lines gives the period jitter, and a second pair with its
gates on noiseless copies of the bias voltages gives the devices' own noise, whose flicker and
white parts are integrated on a neighbour pair's count difference between an enrolment and a read
a time tau later (scripts/count_noise.py). Both are estimates. The model then runs one evaluation
of 32 low-range and one of 8 high-range cycles beside the whole macro on transistors at the same
corner, and the command prints both counts of every ring, their difference and count_err, the
largest difference, and resp_errors, the macro bench's own check of the transistor run. With
SEED=0 it runs the nominal chip through `signoff sim` at CORNER on the extracted array, and with
SEED=n chip n at the typical corner on the extracted array of `make pex`. It exits non-zero when
any simulation fails.

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 PDK under
PDK_ROOT, Icarus Verilog 13, Yosys with read_slang, Python 3 with NumPy, pytest and gdstk, and
`signoff`, the sign-off command that judges every row of the specification. `signoff run`
ends in one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which CI prints at the end of its run.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | analog supply, 1.08 V to 1.32 V |
| VDDD | supply | logic supply, same level as VDDA |
| VSS | ground | common ground |
| clk | input | 8 MHz bench clock through an evaluation, up to 40 MHz for reset, start and readout |
| rst_n | input | asynchronous reset, active low, drops both enables at once |
| start | input | a rising edge sampled on clk starts one evaluation, and is ignored while busy |
| range | input | 0 low range, 1 high range, sampled at start |
| cycles[8:0] | input | window length in clk cycles, sampled at start, 0 counts as 1 |
| sel[4:0] | input | ring whose count is shown on count, 17 to 31 read 0 |
| resp[15:0] | output | response, valid while done is high |
| done | output | high from the end of an evaluation until the next start |
| sat | output | with done, at least one counter reached 4095 |
| count[11:0] | output | frozen count of ring sel, loaded at the clk edge after sel changes |

An evaluation takes one clear cycle, 16 settle cycles, the window, 4 flush cycles, one stop
cycle (ring_en low while bias_en stays high, so every buffer finishes its edge while biased)
and one compare cycle. The start edge is taken on the third clk edge after rst_n rises at the
earliest, and a start held high across reset is not an edge. range_hi follows the sampled range
only while bias_en is high. The evaluation, from the accepted start edge to done, counts cycles of
the 8 MHz clock. Outside it clk may run at up to 40 MHz, and the logic is timed for that with
every input arriving up to 20 ns after a clk edge (flow/rp_logic.sdc). The macro bench runs clk
at 8 MHz throughout.

## Design

| Block | File | Contents |
|---|---|---|
| rp_bias | spice/rp_bias.sp | beta multiplier, K = 8, NMOS drain cascodes, twelve rppd segments (about 510 kohm, 120 nA at 27 C), start-up injector, power-down clamps |
| rp_mirror | spice/rp_mirror.sp | 1.4u/1.4u input diode and bank (6 units, or 120 in the high range), vbn and vbp diodes built as four in series of 24 fingers of the 0.5/0.5 starving device, so they carry six times the ring current, and 1 pF of MIM decoupling on each line |
| rp_ring | spice/rp_ring.sp | starved NAND and two starved inverters, each stage with its starving NMOS and PMOS next to the ring node and its 0.3/0.13 switches next to the rails, no capacitor on the ring nodes, restoring buffer with a starved first stage and a three-high stacked output inverter, enable clamps |
| rp_array | spice/rp_array.sp, layout/rp_array.py | 17 slices and a disabled dummy at each end (netlist generated by scripts/gen_netlists.py, layout drawn by layout/rp_array.py) |
| rp_analog | spice/rp_analog.sp | bias, mirror and array |
| rp_macro | spice/rp_macro.sp | analog part with the enable drivers and one sg13g2_buf_1 clock buffer on each ro (generated by scripts/gen_netlists.py) |
| logic | rtl/*.sv | rp_seq, rp_counter, rp_compare, rp_readout, and rp_logic, which is also the d_cosim top |
| model | model/rp_analog_model.sv | real-number model of the analog part as the logic sees it on ro: each ring's settled frequency in each range, enable delay, settling against time and seeded period jitter, read from a parameter file (+analog=FILE) |
| flow | scripts/flow.py, flow/ | the kit's stock OpenROAD flow scripts on rtl/ at 500 MHz on every ring clock, slow and fast Liberty corners |

Each stage of a ring has its starving devices next to the ring node and its switches next to the
rails. With the switches next to the node, a ring node as light as the drawn one took the charge
of its starving node, precharged to the far rail, at every edge, and the rings of mismatch chips
ran in a fast mode of partial swing whose buffer never toggled, or stopped at mid-rail
(doc/failures.rst). The ring nodes carry no capacitor: their load is the next stage's gates, the
starving devices' drains and the drawn wiring. The enable NAND has no PMOS for en, because the
n1 clamp holds n1 at vdda while en is low. The bank switches 20 times the low-range current into
the high range, because the ring's frequency grows only about half as fast as its current
between the ranges, and its units are 1.4u by 1.4u, small enough that the reference charges the
gates of all 121 units on ibias before counting starts.

The vbn and vbp lines are held stiff because every ring edge kicks them through the starving
devices' capacitance. With the lines held by their diodes alone, the rings of a mismatch chip
pulled one another by up to 10% (schematic, doc/failures.rst). The diodes charge the decoupling
at six times the ring current at every enable, which keeps enable_settle at 1.62 us at the
slow corner (settle bench, CI).

The drawn array is 242.88 um by 8.10 um, with the slices at a pitch of 12.72 um, NMOS and PMOS
rows facing each other across the minimum NWell gap, and vbn, vbp, en and both supplies as
straight rails along the row (doc/rp_array_layout.png, drawn by layout/rp_array_png.py). It has
zero DRC errors in the kit's deck and matches its netlist in LVS (`signoff run
signoff/rp_array.toml`). scripts/layout_rules.py measures two of the kit's rules on it
independently: every N+ area outside an NWell lies within 3.84 um of a substrate tie (LU.b allows
20 um), and no wide-metal spacing rule is broken.

The design failures met on the way are in doc/failures.rst, and the design review of the plan
and of the later changes is in doc/design_review.rst.

## Benches and CPU cost

Each bench is a plain ngspice deck in benches/, run by signoff with the kit's models at each
corner of its rows. Python post scripts (scripts/measure.py) turn the waveforms of settle, ratio,
spread and macro into figures. The macro bench compares each ring's count with the rising edges
of its clock-buffer output (ck0 to ck16, through half of VDDD) inside the window, from the same
run, and a ring more than 2 counts off, or at 0, adds to resp_errors. The 2 counts cover the
two-flop window synchroniser in each ring's domain. The function row takes resp_errors from the
model bench's macro runs (32 low-range and 8 high-range cycles at every corner), and the macro
bench itself runs the two mismatch chips of function_typ and `make sim`. The spread, ratio and
current benches start with the bias at its operating point and raise ring_en at 5 ns.

Every run that counts or times ring edges uses a step and method that a run at a quarter of its
step confirmed within 0.2% on ring 8 at the typical corner (doc/failures.rst, "Step checks on
the final slice"): trapezoidal integration with a trace of damping at 0.5 ns in the low range and
at 0.05 ns in the high range for the block runs, in the ratio bench xmu 0.49 at 0.5 ns in the low
range and xmu 0.45 with trtol 20 at 0.12 ns in the high range (within 0.02%), and in the macro
bench gear at 0.5 ns in the low range (within 0.15%) and trapezoidal at 0.05 ns in the high range.
Trapezoidal integration at the macro's 0.5 ns low-range cap once rejected a step after the logic
had run past it, which voids the run, and at 0.05 ns it rejected at most 11 of 129,000 steps at
any corner. ngspice lowers trtol from 7 to 1 in any circuit with XSPICE devices, and the macro
bench sets it back to 7 (`set xtrtol=7`). The spread bench places the reference, the mirror and
the middle slice alone, because a stopped slice draws only leakage from vbn and vbp.

The table gives ngspice's own timepoints and analysis time of each run, and the CPU time that the
model and puf benches log for each of their ngspice runs, in the CI run that printed 411.7 CPU
minutes and 76 minutes 11 s of wall time on 8 cores, a run of .ci/run on a fresh clone of the
present code. Benches ran side by side on the 8 cores and the puf bench ran 8 chips at once, so
analysis time, which is elapsed time, runs above the CPU time. Benches that run the array simulate
the extracted netlist.

| Bench | Runs in CI | Timepoints | Analysis time per run | In all |
|---|---|---|---|---|
| model, high-range macro run of the nominal chip, 8 cycles | 3 | 128,983 to 129,014 | 2,939 to 3,262 s (2,001 to 2,342 CPU s) | 6,536 CPU s |
| model, high-range block run from both enables, 3.2 us | 3 | 64,016 to 64,018 | 2,263 to 2,548 s (1,221 to 1,541 CPU s) | 4,217 CPU s |
| model, low-range macro run, 32 cycles | 3 | 25,425 to 26,690 | 1,315 to 1,488 s (541 to 623 CPU s) | 1,738 CPU s |
| model, low-range block run, 2.7 us | 3 | 5,599 to 6,066 | 206 to 347 s (102 to 146 CPU s) | 367 CPU s |
| macro, low range, 32 cycles, 2 mismatch chips (function_typ) | 2 | 58,540 and 60,558 | 2,420 and 2,522 s | 4,942 s |
| current | 3 | 10,214 to 10,261 | 205 to 260 s | 724 s |
| ratio, both ranges in one run | 3 | 2,932 to 2,973 | 66 to 83 s | 230 s |
| settle | 1 | 10,215 | 173 s | 173 s |
| spread, one run a seed | 40 | 1,528 to 1,616 | 3 to 6 s | 138 s |
| powerdown | 1 | 7,587 | 102 s | 102 s |
| startup | 3 | 4,048 to 4,051 | 29 to 32 s | 91 s |
| puf, a low-range block run of the nominal schematic chip, 40 mismatch chips of five conditions on the schematic, then 200 evaluations of the model in Icarus | 1 | 5,870 for the block run, 597 a condition | 118.6 CPU s for the block run, 111.6 to 137.5 CPU s a chip | 4,993 CPU s |
| flow, OpenROAD on one thread | 1 | | 398 CPU s, 997 s of wall time | 398 CPU s |
| planted faults (two logic benches, the startup bench at three corners, a low-range block and macro run of the model bench) | 4 | 4,043 to 4,050 in the startup runs, 5,488 and 22,346 in the model runs | 60.9 and 331.4 CPU s in the model runs | 704 s of wall time for the stage |

The run before, of the same code but for the documents and the pending list, printed 432.8 CPU
minutes and 79 minutes 32 s. Both are against a budget of 190 CPU minutes (200 once the rest of
the core is drawn) and 105 minutes on two cores. The budget is missed and is listed in
signoff/pending (ci_cost) with the attempts made to meet it, and a run of
`taskset -c 0,1 bash .ci/run` was not made.

Runs outside CI:

| Command | CPU |
|---|---|
| `make mc SEEDS=4 RANGE=low`, a chip of five 405 ns conditions and the repeat | 87.7 to 95.1 CPU s a chip over the five conditions and about 17 s more for the repeat (three side by side beside other runs), 597 timepoints a condition |
| `make sim RANGE=low CORNER=typ CYCLES=32 SEED=1`, chip 1 alone | 58,540 timepoints, 2,164 s of ngspice analysis time beside a CI run |
| chip bench at the slow and fast corners on the extracted array, chips 1 to 3 (hl_ratio with mismatch, below) | 12 runs of five conditions, 112 to 129 CPU s each in the low range and 142 to 199 CPU s in the high range, two side by side beside a CI run |
