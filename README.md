# rhoprint

rhoprint is a ring-oscillator physical unclonable function macro for IHP SG13G2. Seventeen
current-starved three-stage rings run for a window of the 8 MHz bench clock, each ring drives
its own 12-bit saturating counter, and bit i of the 16-bit response is 1 when ring i counted
more than ring i+1. Every starving transistor works in weak inversion and is biased from a PTAT
beta multiplier on rppd, so the threshold mismatch of the starving devices sets the order of the
rings. Supply and reference current move every ring of a chip together, but not exactly: over
the supply and temperature extremes each ring moves by its own amount with a sigma of 0.5% to
0.9%, against a spread of about 8% between neighbours (`make mc SEEDS=4`, schematic, below). The macro runs from
1.08 V to 1.32 V and from 0 C to 70 C. The low range (256 cycles, 13.0 MHz at the typical
corner against a target near 20 MHz) serves authentication in the field, and the high range (32
cycles, 137.1 MHz settled) is read in production test. Both frequencies come from the extracted
array in CI, from the current bench and the model bench's block runs.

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

The figures below come from the schematic (transistors with the kit's computed junction areas)
or from the extracted ring array, as the Source column says. Once the array is drawn, every bench
that places rp_array simulates its extracted netlist, with the bias, the mirror and the
standard cells as schematics. The spread bench and `make mc` place rp_ring themselves and stay
schematic. The PUF figures come from the real-number model fed with schematic mismatch
frequencies, and the logic figures from the RTL. Figures name the run that made them: CI is
`signoff run` in the CI run of .ci/run, and a single bench is
`signoff sim signoff/rhoprint.toml BENCH --corner CORNER`.

| Row | Limit | Corner | Figure | Source |
|---|---|---|---|---|
| supply_current (analog, low range, 32 cycles) | at most 20 uA | typ | 12.57 uA | extracted array, CI (current bench) |
| supply_current_stretch | at most 10 uA, stretch | typ, slow, fast | 12.57, 7.36, 23.46 uA (missed at typ and fast) | extracted array, CI |
| powerdown_current | at most 100 nA | fast | 45.4 nA | extracted array, CI |
| enable_settle | at most 2 us | slow | 1.37 us | extracted array, CI |
| hl_ratio (every ring) | 6 to 14 | typ, slow, fast | 10.39 to 10.51, 8.43 to 8.44, 11.68 to 11.82 | extracted array, CI |
| ring_spread (middle ring, 40 seeds) | sigma/mean at least 2% | typ | 7.11% (mean 22.87 MHz, 20.09 to 26.14 MHz) | schematic, CI (spread bench) |
| startup (enable, supply ramp) | at most 2 us | typ, slow, fast | 0.66 and 0.30, 1.00 and 0.41, 0.50 and 0.21 us | schematic, CI |
| function_typ (2 mismatch chips, 32 cycles) | 0 errors | typ | 0 and 0 (responses 0x4a87 and 0x520c), every count equal to its edge count | extracted array, CI (macro bench) |
| function (both ranges, 8 cycles) | 0 errors | typ, slow, fast | 0 in each of the 6 runs, every count equal to its edge count (middle ring 12, 10 and 15 counts low, 137, 86 and 181 high) | extracted array, CI |
| model_agreement (every ring, 32 low-range and 8 high-range cycles, nominal chip) | at most 2 counts | typ, slow, fast | 1, 1 and 1 | model against the extracted array, CI (model bench) |
| uniqueness (mean inter-chip distance, 780 pairs) | 0.42 to 0.58 | typ | 0.496 (0.125 to 0.875) | model fed with schematic mismatch frequencies, CI (puf bench) |
| ber (worst extreme, before masking) | at most 8% | typ | 2.97% at 1.08 V 0 C (1.09%, 0.94% and 1.72% at the other three) | model, CI (puf bench) |
| ber_stretch | at most 4%, stretch | typ | 2.97%, met (not measured at slow and fast, where the puf bench stops because its chips are drawn at typical process) | model, CI |
| within_chip_spread (the project's own row) | at least 2% | typ | 8.27% | schematic, CI (puf bench) |
| logic_bench (Icarus testbenches of the RTL around the real-number model) | 0 failures | typ | 0 | RTL, CI (logic bench) |
| logic_setup_slack, logic_hold_slack, logic_route (500 MHz ring clocks, slow and fast Liberty, 5% derate, routed) | at least 0 ns, at least 0 ns, 0 | typ | 0.117 ns, 0.064 ns, 0 | OpenROAD flow, CI (flow bench) |

Other figures of the same runs, for the datasheet:

| Quantity | typ | slow | fast | Source |
|---|---|---|---|---|
| reference current | 163 nA | 134 nA | 210 nA | schematic, CI (startup bench) |
| middle ring, low range | 13.00 MHz | 10.28 MHz | 15.33 MHz | extracted array, CI (current bench) |
| VDDD current, low range (17 clock buffers and their pin loads) | 14.2 uA | 9.0 uA | 24.2 uA | extracted array, CI (current bench) |
| VDDA current, low range, schematic array | 14.4 uA | | | schematic, `signoff sim signoff/rhoprint.toml current --corner typ --schematic` |
| median ring, high range, settled | 137.10 MHz | 86.47 MHz | 181.56 MHz | extracted array, CI (model bench, block runs) |
| VDDA current, high range, settled | 106.2 uA | 63.2 uA | 176.5 uA | extracted array, CI (model bench, block runs) |
| VDDD current, high range | 135.9 uA | 76.5 uA | 212.0 uA | extracted array, CI (model bench, block runs) |
| period jitter, low and high range (estimate from .noise) | 220 and 14.9 ps | 303 and 23.0 ps | 168 and 10.6 ps | CI (model bench, noise runs) |

The low range runs at 13.0 MHz on the extracted array against about 22 MHz on the schematic,
because the drawn ring nodes carry 1.8 to 2.3 fF of wiring beside their 2.1 fF MIM
(doc/failures.rst). A 256-cycle window therefore counts about 416 and not 640. This is listed in
signoff/pending with its attempts.

`make mc SEEDS=4 RANGE=low` on chips 1 to 4 (schematic):

| Quantity | Figure |
|---|---|
| mean ring frequency at nominal | 23.05 MHz |
| spread across chips, sigma/mean of each ring, mean over rings | 5.88% (1.42% to 9.83%) |
| within-chip figure, sigma of f(i) - f(i+1) over the mean | 8.18% (7.28% to 9.30%) |
| draw check, repeated nominal run against the first | identical on every chip |

Each ring's shift from nominal, mean and sigma over rings and chips:

| Condition | Mean | Sigma |
|---|---|---|
| 1.08 V, 0 C | -1.43% | 0.79% |
| 1.32 V, 0 C | -12.61% | 0.50% |
| 1.08 V, 70 C | +19.92% | 0.93% |
| 1.32 V, 70 C | +3.69% | 0.94% |

The supply and the reference current move every ring of a chip together by up to 20%, but not
by exactly the same amount: each ring moves by its own amount with a sigma of 0.5% to 0.9%,
against a within-chip spread of about 8%. That spread of shifts is what flips a bit at an
extreme.

`make isolation SEED=1` (schematic, 26.6 CPU minutes) timed every ring of mismatch chip 1 from
1.0 us to 2.5 us with all 17 running and again alone. The largest difference was 0.085%
(ring 12), so the rings no longer pull one another through vbn and vbp (before the decoupling it
was 10.2%, ring 8).

A supply dip of VDDA to 0.6 V for 1 us with bias_en high is below the specified supply. The
startup bench runs it and reports it without a row (schematic, CI): the reference fell to 6 nA at the slow corner
and came back within 5% 0.38 us after the supply returned (0.35 us at the fast corner), so an
evaluation that overlaps such a dip counts short, and the next one is correct. The crossings of
process, passives, supply and temperature are in doc/crossings.rst.

## Use

Two commands serve the project. On a fresh machine they do their own set-up.

```
make sim RANGE=low CORNER=typ CYCLES=32   # whole macro on transistors for one window: 17 counts and the response
make test                                 # everything that CI runs (.ci/run calls it)
```

RANGE is low or high, CORNER is typ, slow or fast, CYCLES is 1 to 511, and SEED is 0 (the
nominal chip, the default) or a mismatch chip from 1 to 40. Any other value stops with a message
before anything is simulated. `make sim` runs the macro bench (benches/macro.sp) through signoff
and prints each ring's count beside the rising edges of its clock-buffer output inside the
window, then the response and the number of errors. It fails when a response bit disagrees with
the counts, or when a ring counted 0 or more than 2 away from its edges. Chip n is the kit's
mismatch draw with seed n. signoff draws at least two chips in order beside one nominal run, so
SEED=1 also simulates chip 2 and the nominal chip, and SEED=n simulates chips 1 to n.

Every ring of the nominal chip counts the same, so its response is 0x0000. A mismatch chip gives
a real fingerprint. `make sim RANGE=low CORNER=typ CYCLES=32 SEED=1` (extracted array, 1,908 CPU s
for its three runs) printed for chip 1:

| Ring | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Count | 55 | 52 | 49 | 46 | 48 | 50 | 51 | 51 | 49 | 49 | 47 | 50 | 49 | 51 | 51 | 47 | 50 |
| Edges | 55 | 52 | 49 | 46 | 48 | 50 | 51 | 51 | 49 | 49 | 47 | 50 | 49 | 51 | 51 | 47 | 50 |
| Bit | 1 | 1 | 1 | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 0 | 1 | 0 | 0 | 1 | 0 | |

The response was 0x4a87 with 0 errors. Equal counts give a 0 bit (rings 13 and 14), and the
32-cycle window counts only about 50 at 13 MHz, so neighbours one or two counts apart are common.
The specified 256-cycle window counts about eight times as many.

Other targets:

| Command | What it does |
|---|---|
| `make mc SEEDS=40 RANGE=low` | mismatch chips of the analog part, described below (FIRST= for the first seed, JOBS= for fewer at once, RANGE=high too) |
| `make isolation SEED=1` | each ring of one mismatch chip with all 17 running against the same ring alone, 18 runs |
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
times every ring from 205 ns to 405 ns (65 ns to 105 ns in the high range) at 1.2 V and 27 C, at
1.08 V and 1.32 V at 0 C and 70 C, and at 1.2 V and 27 C again. The repeated run must give the
same frequencies within 1e-4, which shows that the mismatch draw was kept. The frequencies by
chip, condition and ring go to build/mc/RANGE/freq.txt, and the command prints the spread across
chips, the within-chip figure, each chip's CPU time and draw check, and each ring's shift at each
extreme. It exits non-zero when a chip fails. SETTLE= and WINDOW= change the timing, and the
window must hold three rising edges of the slowest ring. The high range is timed at a 0.25 ns
step limit. A lone high-range ring read 1.2% slow at 0.5 ns and 0.07% slow at 0.1 ns against a
0.02 ns run (doc/failures.rst), and the 0.25 ns setting has not been checked against a finer
step.

`make puf` runs the chip bench of `make mc` on chips FIRST to FIRST+SEEDS-1 into build/puf/RANGE,
then feeds every chip's frequencies at nominal and at each extreme to the real-number model
(model/rp_analog_model.sv), which drives the unchanged RTL in Icarus for one evaluation of 256
cycles (low range) or 32 cycles (high range). Each chip is enrolled at 1.2 V and 27 C in each
range separately. The model's enable delay, settling and jitter come from block runs of the
nominal schematic array at 1.2 V and 27 C (scripts/model_bench.py), and each evaluation draws its
own fixed jitter seed. The command prints each chip's responses, then hd_mean (mean fractional
Hamming distance over every pair of chips at nominal), ber_max and the bit-error rate at each
extreme (bits that differ from the chip's enrolment, before masking), unstable_bits (chip bits
that flip at any extreme) and within_chip_spread. It exits non-zero when any simulation fails.
The puf bench in CI runs the same command on chips 1 to 40 in the low range.

`make model-check` runs the model bench (scripts/model_bench.py). Block runs of the analog part
(the reference, the mirror, the array and the counter clock buffers), started with both enables
low as an evaluation starts, give each ring's settled frequency, the enable delay and the
settling, and a .noise run of the starving devices on the running bias lines gives the period
jitter, which is an estimate. The model then runs one evaluation of 32 low-range and one of 8
high-range cycles beside the whole macro on transistors at the same corner, and the command
prints both counts of every ring, their difference and count_err, the largest difference. With
SEED=0 it runs the nominal chip through `signoff sim` at CORNER on the extracted array, and with
SEED=n chip n at the typical corner on the extracted array of `make pex`. It exits non-zero when
any simulation fails.

`make model-check CORNER=typ SEED=1` (extracted array, 58 CPU minutes for its six runs, four side
by side) gave count_err 1 in both ranges on mismatch chip 1, whose rings run from 11.34 MHz to
13.54 MHz in the low range and from 125.9 MHz to 138.4 MHz in the high range. The transistors
gave the response 0x4a87, as `make sim` does for chip 1, and the model 0x42c7: the two bits that
differ (6 and 11) belong to neighbours within one count of each other, which a count error of 1
can reverse. The high-range responses were 0x4503 and 0x4103.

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
| rp_mirror | spice/rp_mirror.sp | 2u/2u input diode and bank (6 units, or 72 in the high range), vbn and vbp diodes built as four in series of 24 fingers of the 0.5/0.5 starving device, so they carry six times the ring current, and 1 pF of MIM decoupling on each line |
| rp_ring | spice/rp_ring.sp | starved NAND and two starved inverters, one starving NMOS and PMOS a stage, 2.1 fF MIM load on each ring node, restoring buffer with a starved first stage and a three-high stacked output inverter, enable clamps |
| rp_array | spice/rp_array.sp, layout/rp_array.py | 17 slices and a disabled dummy at each end (netlist generated by scripts/gen_netlists.py, layout drawn by layout/rp_array.py) |
| rp_analog | spice/rp_analog.sp | bias, mirror and array |
| rp_macro | spice/rp_macro.sp | analog part with the enable drivers and one sg13g2_buf_1 clock buffer on each ro (generated by scripts/gen_netlists.py) |
| logic | rtl/*.sv | rp_seq, rp_counter, rp_compare, rp_readout, and rp_logic, which is also the d_cosim top |
| model | model/rp_analog_model.sv | real-number model of the analog part as the logic sees it on ro: each ring's settled frequency in each range, enable delay, settling against time and seeded period jitter, read from a parameter file (+analog=FILE) |
| flow | scripts/flow.py, flow/ | the kit's stock OpenROAD flow scripts on rtl/ at 500 MHz on every ring clock, slow and fast Liberty corners |

The vbn and vbp lines are held stiff because every ring edge kicks them through the starving
devices' gate-to-drain capacitance. With the lines held by their diodes alone, the rings of a
mismatch chip pulled one another by up to 10% (schematic, doc/failures.rst). The diodes charge the decoupling at six times the
ring current at every enable, which keeps enable_settle at 1.21 us at the slow corner (settle
bench, schematic), against 0.75 us without decoupling.

The drawn array is 257.89 um by 8.21 um, with the slices at a pitch of 13.51 um, NMOS and PMOS
rows facing each other across the minimum NWell gap, and vbn, vbp, en and both supplies as
straight rails along the row (doc/rp_array_layout.png, drawn by layout/rp_array_png.py). It has
zero DRC errors in the kit's deck and matches its netlist in LVS (`signoff run
signoff/rp_array.toml`). scripts/layout_rules.py measures two of the kit's rules on it
independently: every N+ area outside an NWell lies within 3.84 um of a substrate tie (LU.b allows
20 um), and no wide-metal spacing rule is broken.

The unit starving current is 165 nA at 27 C, below the 220 nA of the first estimate, because
each stage of this ring conducts through both halves during its slow input edge. A hand run of
one slice on the schematic (not committed), with an ideal 250 nA reference, ran at 30.7 MHz. The design failures met on the way are in doc/failures.rst, and the design
review of the plan and of these changes is in doc/design_review.rst.

## Benches and CPU cost

Each bench is a plain ngspice deck in benches/, run by signoff with the kit's models at each
corner of its rows. Python post scripts (scripts/measure.py) turn the waveforms of settle, ratio,
spread and macro into figures. The macro bench compares each ring's count with the rising edges
of its clock-buffer output (ck0 to ck16, through half of VDDD) inside the window, from the same
run, and a ring more than 2 counts off, or at 0, adds to macro.resp_errors. The 2 counts cover
the two-flop window synchroniser in each ring's domain. The spread, ratio and current benches
start with the bias at its operating point and raise ring_en at 5 ns.

The ratio bench runs each range from its own operating point, the high range through
alterparam, and times the high range at a 0.1 ns step limit. At 0.5 ns a lone high-range ring
read 1.2% slow with trapezoidal integration and 3% slow with gear, against a 0.02 ns run (hand
runs on the extracted array at the typical corner, doc/failures.rst). The spread
bench places the reference, the mirror and the middle slice alone, because a stopped slice draws
only leakage from vbn and vbp. ngspice lowers trtol from 7 to 1 in any circuit with XSPICE
devices, and the macro bench sets it back to 7 (`set xtrtol=7`), which took about 40% off its
high-range runs.

The figures below are ngspice's own timepoints and analysis time of each run in the last CI run
of .ci/run on 8 cores. That run had about 20 processes at once on the 8 cores, because the puf
bench runs a chip a core beside signoff's own jobs, so ngspice's analysis time, which is elapsed
time, overstates the CPU time of the deck and model runs by up to about half. The puf chips are
timed by their own CPU time. Benches that run the array simulate the extracted netlist.

| Bench | Runs in CI | Timepoints | Analysis time per run | In all |
|---|---|---|---|---|
| model, three corners, each with four runs on the extracted array and two .noise runs | 12 | | | 9,476 s |
| model, high-range macro run of the nominal chip, 8 cycles | 3 | 24,582 to 119,550 | 622 to 2,065 s | 4,181 s |
| model, high-range block run from both enables, 3.1 us | 3 | 32,018 to 58,472 | 694 to 1,226 s | 2,916 s |
| model, low-range macro run, 32 cycles | 3 | 26,421 to 34,755 | 571 to 703 s | 1,937 s |
| model, low-range block run, 2.6 us | 3 | 5,718 to 6,816 | 101 to 217 s | 443 s |
| puf, 40 mismatch chips of six conditions on the schematic, then 200 evaluations of the model in Icarus | 1 | | 164 to 234 CPU s a chip | 7,718 CPU s of chips, 73 s of block runs, 237 CPU s of Icarus |
| macro, high range, 8 cycles (function) | 3 | 24,582 to 119,550 | 619 to 2,308 s | 4,588 s |
| macro, low range, 32 cycles, 2 chips (function_typ) | 2 | 46,462 and 48,053 | 1,234 and 1,265 s | 2,499 s |
| macro, low range, 8 cycles (function) | 3 | 15,617 to 19,794 | 282 to 469 s | 1,100 s |
| current | 3 | 10,528 to 12,721 | 145 to 192 s | 504 s |
| ratio, both ranges in one run | 3 | 9,089 to 11,638 | 124 to 191 s | 487 s |
| settle | 1 | 10,848 | 137 s | 137 s |
| spread, one run a seed | 40 | 1,525 to 1,603 | 3 to 4 s | 112 s |
| powerdown | 1 | 7,764 | 79 s | 79 s |
| startup | 3 | 4,047 to 4,051 | 10 to 13 s | 33 s |
| flow, OpenROAD on one thread | 1 | | 239 CPU s | 239 CPU s |
| logic, four Icarus testbenches | 1 | | about 20 s | about 20 s |
| planted faults: start-up injector (startup at 3 corners), decoupling slip (model bench, low range at typ on the schematic, about 7 CPU minutes), two logic faults (Icarus) | 6 | | | 522 s of wall time for the four |
| rp_array configuration: DRC, LVS, extraction, current at typ, layout fault | 1 | 11,295 | | about 3 minutes of wall time |

The whole of `.ci/run` took 395.2 CPU minutes and 61 minutes of wall time on 8 cores, as it
printed at its end, against a budget of 220 CPU minutes, which is listed in signoff/pending
(ci_cost). The high-range macro runs at the fast corner, in the function rows and in the model
bench, are the longest single runs (119,550 timepoints each), and the puf bench's 40 chips
are the largest single item. On 2 cores the same work needs at least 3.3 hours.

Runs outside CI:

| Command | CPU |
|---|---|
| `make mc SEEDS=4 RANGE=low`, a chip of six 405 ns conditions | 157 to 186 s a chip (three side by side), 1,450 to 1,800 timepoints and 25 to 35 s a condition |
| `make mc SEEDS=1 RANGE=high`, six 105 ns conditions | 167 s |
| `make isolation SEED=1`, 18 runs of 2.5 us | 26.6 CPU minutes, 11.4 minutes on 3 cores |
| `make sim RANGE=low CORNER=typ CYCLES=32 SEED=1`, three macro runs | 1,908 s (nominal 419 s, chips 1 and 2 735 s and 754 s, three side by side) |
| `make sim RANGE=low CORNER=typ CYCLES=32`, nominal chip | 419 s, 29,321 timepoints |
| `make puf SEEDS=40 FIRST=1`, low range | 132 CPU minutes of chips (166 to 244 s a chip, four at once beside other runs), 73 s of block runs, 236 CPU s of Icarus |
| `make puf SEEDS=40 FIRST=1 RANGE=high` | 110 CPU minutes of chips (147 to 211 s a chip, four at once), 401 s of block runs, 430 CPU s of Icarus |
| `make model-check CORNER=typ SEED=1`, six runs, four at once | about 58 CPU minutes (macro runs 872 s low and 1,481 s high, block runs 265 s and 865 s) |
| `make model-check CORNER=typ`, through `signoff sim` | about 35 minutes of analysis time for the model bench at the typical corner (see the table above) |
