Design review
=============

The plan was reviewed against the specification and its locked limits before any circuit was
designed, and the changes made to it while the first circuits were sized were reviewed the same
way. Reviewers worked from the specification and the plan alone, by reading and hand calculation
on the kit's model cards and standard-cell Liberty, and reported only faults that they could show
with a failing case. The table gives each fault, the fix that was made and the test or run that
covers it. A fault that is still open says so.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Counters cleared by ring_en read 0 at the compare edge, and counters cleared in their own
       ring domain are never cleared, so a 640-count ring saturates on its seventh evaluation.
     - serious
     - A one-cycle clear step clears every counter asynchronously while the rings are stopped,
       and the counts are frozen through done and idle.
     - Icarus test tb_f1 (two evaluations with the ring frequencies reversed, all 17 counts read
       through sel in done and after 40 more clk cycles, any unknown output fails). The macro bench
       reads every count through sel.
   * - F2
     - Fourteen clock pins on every ro and an inverter of inv_1 size after a starved edge put the
       low-range current at 27 to 31 uA.
     - serious
     - Each ro drives one sg13g2_buf_1 on VDDD, and the buffer's output inverter is of minimum
       size.
     - current bench, with each ro loaded by the kit's sg13g2_buf_1 as transistors, 1.5 fF of wire
       and 40 fF of clock pins behind the buffer.
   * - F3
     - Enables dropped on one edge leave buffer middle nodes at mid-rail, 10 to 80 uA against the
       100 nA power-down limit.
     - serious
     - The stop step drops ring_en one clk cycle before bias_en, and ring_en clamps every ring
       node, the buffer's middle node and ro.
     - powerdown bench at the fast corner, with both enables dropped together in mid-oscillation.
       Icarus tests tb_sequence (stop step) and tb_reset (rst_n drops both enables at once).
   * - F4
     - I = UT ln(K) / R with both bulks on the substrate, so the planned 280 kohm gives 192 nA.
     - moderate
     - R was sized in simulation. The kit's models put about 1.14 UT ln(8) on R, and the unit
       current was later lowered to 165 nA (see C2), so R is about 375 kohm.
     - startup bench (ibias_na at every corner).
   * - F5
     - The plan's 0.4 uA and 3 fF give 37 MHz, not 20 MHz, and the fast high range passes 500 MHz.
     - moderate
     - The unit current is set from the simulated ring (see C2).
     - ratio bench (every ring, both ranges) and current bench.
   * - F6
     - A high-range window above 96 cycles saturates every counter and returns 0x0000 with done
       high.
     - moderate
     - The sat output goes high with done when a counter reached 4095.
     - Icarus test tb_f6 (cycles 1, 96, 97 and 511 in both ranges, the fastest ring first and
       last).
   * - F7
     - Fourteen macro runs and 240 frequency runs take 25 to 38 minutes on 8 cores before the
       planted faults.
     - moderate
     - One high-range macro run and one frequency run were timed, and the README gives the CPU
       cost of every bench and of the planted fault's reruns. The puf repeat check is open until
       the puf bench exists.
     - README, CPU cost table.

Review of the first-cut changes
-------------------------------

The changes reviewed were the MIM load on every ring node, the unit current of 165 nA with its
reference resistor of about 375 kohm, the cascoded beta multiplier with its start-up, a mirror
ratio of 12, the logic-side standard cells in the transistor netlist, and the measured current
and run-time budgets. The reviewer built a replica slice from the description and ran it in
ngspice with the kit's mismatch cards, and worked the budgets by hand. The replica's figures in the
table below come from those schematic hand runs, which are not committed. The other figures name
their bench and come from the schematic too.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With 0.5/0.5 units in the mirror bank and in the vbn and vbp diodes, the bank ratio alone
       spread from 6.9 to 20 over 150 Monte Carlo banks, and 2 of 10 replica slices at the slow
       corner had a high-to-low ratio below 6. The same devices move every ring of a chip
       together, and the first spread run of the whole array, stopped after 13 seeds, ranged
       from 8 MHz to 27 MHz.
     - serious
     - The input diode and the bank units are 2u by 2u (first 4u by 4u, which stalled the high
       range at the slow corner), with the eleven high-range units switched at gate and drain.
       The vbn and vbp diodes are four 0.5/0.5 devices in series of 24 fingers each, so their
       channel length and threshold stay those of the starving devices.
     - spread bench (40 seeds). ratio bench at every corner, nominal, and with mismatch at the
       slow and fast corners outside CI (README).
   * - C2
     - The per-slice currents given for review (0.54, 0.37 and 0.11 uA) add up to 18.3 uA over the
       array, not the 12.9 uA measured.
     - moderate
     - The per-slice split was taken at 250 nA and 30.7 MHz, the total at 165 nA and 21.6 MHz.
       The datasheet gives only figures from the current bench.
     - current bench.
   * - C3
     - At 65 CPU s per simulated microsecond for the macro and 130 for the high range, 14 macro
       runs and 240 frequency runs take 245 to 560 CPU minutes against 200.
     - moderate
     - The bench costs are measured in the CI run and given in the README, where the whole run
       is compared with its budget of 190 CPU minutes and 105 minutes of wall time on two cores.
     - README, CPU cost table.
   * - C4
     - With the PTAT reference at the fast corner (about 205 nA at 70 C with res_bcs) and
       mismatch, the fastest high-range ring can pass 341 MHz, so 96 cycles can saturate.
     - moderate
     - Open. The safe high-range window is taken from the ratio bench's fast figures and the
       spread, and sat reports any saturation.
     - Icarus test tb_f6 (sat), ratio bench at the fast corner.

Review of the first cut
-----------------------

The landed first cut was reviewed from its netlists, waveforms and reruns of its benches, one
corner at a time, and a reviewer with no part in the design worked concrete cases through it with
short simulations of mismatch chips. The table gives each finding with the fix and the run that
now covers it. Figures come from the schematic unless they name the extracted array.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R0
     - Forty chips at five conditions, the model's transistor runs and the extracted array take
       CI from 179 to between 360 and 480 CPU minutes, while a machine may have only 2 cores.
     - serious
     - One chip bench (`make mc`) runs a chip's 17 rings at five conditions in one ngspice
       process from the bias operating point, with the first condition repeated as the draw
       check. The spread, ratio and current benches start from the bias operating point, the
       spread bench places the middle slice alone, and the macro bench's idle phases were cut.
       ngspice lowers trtol to 1 for circuits with XSPICE devices. The macro bench sets it back
       to 7, which took about 40% off its high-range runs on the extracted array (fast corner
       3,545 to 1,893 CPU s). The whole of CI then took 129.3 CPU minutes, before the model and
       puf benches came in. The later chip bench and CI budget are in the review of the built
       specification below.
     - README cost table, the time that .ci/run prints at its end.
   * - R1
     - vbn is held by its diode stack alone, with a pole near 6 MHz, and every ring edge kicks it.
       On mismatch chip 1 the rings pulled one another by up to 10% (ring 8: 21.99 MHz with all
       17 running, 24.48 MHz alone).
     - moderate
     - A 1 pF MIM capacitor on each of vbn and vbp, and diodes at six times the ring current.
       On mismatch chip 1 every ring with all 17 running then came within 0.085% of the same
       ring running alone (ring 12 the largest, timed from 1.0 us to 2.5 us).
     - `make isolation SEED=1` (outside CI, recorded in the README). settle bench at the slow
       corner for the cost in enable time.
   * - R2
     - 32.9 uA in the low range at the fast corner, mostly crowbar current in the buffer's output
       inverter, and the 10 uA stretch row missed.
     - moderate
     - The output inverter is three minimum devices in series on each side. The stretch row stays
       missed, and signoff/pending gives its best figure and attempts.
     - current bench at every corner.
   * - R3
     - Every bench named the kit's install directory for the standard-cell netlist.
     - moderate
     - The benches take the kit's cells from signoff.
     - the benches themselves, which name no path of the machine.
   * - R4
     - ring_spread measures mostly mismatch common to the chip, so seventeen identical rings would
       still pass it.
     - moderate
     - A within-chip figure, the sigma of neighbour differences over the chip's mean frequency,
       is printed by `make mc` and is a row of the project's own (within_chip_spread, at least 2%
       over the 40 chips of the puf bench).
     - puf bench in CI (within_chip_spread), `make mc` summary.
   * - R5
     - The function rows ran the nominal chip, where every count is equal and the response is
       0x0000 whatever the logic does.
     - moderate
     - The macro bench compares every count with the rising edges of its ring's clock-buffer
       output inside the window, and a ring more than 2 counts off is an error. The model bench
       compares every count of the nominal chip with the model's, and `make model-check SEED=n`
       does the same on mismatch chip n.
     - macro bench (function rows), model bench (model_agreement), planted fault
       counter_every_other_edge, which the logic bench catches.
   * - R6
     - VDDA dipping to 0.6 V for 1 us with bias_en high collapses the reference.
     - moderate
     - None needed in this circuit. The startup bench dips VDDA to 0.6 V for 1 us with the enable
       held high, and the reference fell to 6 nA (slow) and 111 nA (fast) and came back within 5%
       0.38 us (slow) and 0.35 us (fast) after the supply returned. The dip is below the specified
       supply, so the bench reports it and judges nothing.
     - startup bench, dip_* figures.
   * - R7
     - `make sim` ran the nominal chip only, whose response is always 0x0000.
     - minor
     - SEED=n selects mismatch chip n, and 0 is the nominal chip.
     - README example of a mismatch chip.

Review of the built specification
---------------------------------

The built macro was run as a new user would, from a fresh clone, and its netlists, benches, model,
layout and documents were read against the specification. The findings below are those of that
review, with the fix that was made and the run that covers it. Figures name their run and come
from the extracted array unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The high-range transistor counts that the model is judged against were taken with gear at
       a 0.5 ns step cap, and a lone high-range ring read 3% slow that way, about 4 counts of 137
       over 8 cycles against the model's limit of 2.
     - serious
     - Every run that counts or times high-range edges uses a step and method that a run at a
       quarter of that step confirms within 0.2% on one ring at the typical corner, and the
       low range gets the same check. The checks are recorded in doc/failures.rst ("Step checks
       on the final slice").
     - model bench at every corner (model_agreement), ratio bench, chip bench.
   * - B2
     - The jitter estimate took the starving devices' noise at the ring frequency only, so
       flicker noise, which a read passes from 1/tau up, was left out.
     - moderate
     - The model bench integrates the starving devices' own noise on a neighbour pair's count
       difference from 1/tau up, for tau of one second, one day and ten years, and prints the
       white and flicker parts separately (scripts/count_noise.py).
     - model bench in CI (flicker_count_sigma_*, white_count_sigma_*), datasheet.
   * - B3
     - The drawn array ran at 13.0 MHz and 137.1 MHz from 12.57 uA, against about 20 MHz and
       200 MHz from about 10 uA, because each ring node carried its MIM plate, its hookup and the
       drawn wiring.
     - serious
     - The MIM plates are gone. The starving devices sit next to the ring nodes, the switches
       next to the rails, the bank ratio is 20 and the reference 120 nA (doc/failures.rst, "Ring
       node load without the MIM" and "Fast mode of a light ring").
     - project rows low_range_frequency and high_range_frequency, current bench at every corner.
   * - B4
     - The whole of CI took 395 to 423 CPU minutes, which cannot finish on a 2-core machine
       within 120 minutes.
     - serious
     - The function row is judged on the model bench's macro runs, the chip bench loads its
       counter clocks with 1 pF more and runs five conditions, the clock buffers' edges no longer
       cause rejected steps at the fine high-range cap, and the cost of every bench is measured.
       The budget is still missed and is listed in signoff/pending (ci_cost).
     - README cost table, the time that .ci/run prints.
   * - B5
     - The function rows ran six 8-cycle macro runs beside the model bench's six runs of the same
       chip at the same corners.
     - moderate
     - The function row reads model.resp_errors, the macro bench's own check on the model bench's
       macro runs (32 low-range and 8 high-range cycles at every corner).
     - model bench in CI (resp_errors).
   * - B6
     - `make isolation SEED=n` drew another chip than `make mc` chip n, size comments were stale,
       and the CI budget stood as 150, 200 and 220 CPU minutes in three places.
     - minor
     - `make isolation` builds its decks with the chip bench's own functions and checks every
       ring transistor's offset against the chip bench's netlist. The comments and the budget
       (190 CPU minutes, 105 minutes on two cores) are current.
     - tests/test_isolation.py, `make isolation SEED=2` (README).

Review of the operating-point changes
-------------------------------------

The ring stage order, the enable NAND without its en PMOS, the ring nodes without capacitors, the
bank ratio of 20 and the 1 pF bias capacitors were reviewed from the specification, the plan and a
description of the changes. The reviewer built a replica of the mirror bank and one or seventeen
slices, with the drawn wiring as capacitors and an ideal reference current (125 nA typical, 99 nA
slow, 168 nA fast), and ran it in ngspice. The replica ran at 18.3 MHz and 185 MHz at the typical
corner, against 20.3 MHz and 204.6 MHz on the extracted array. The figures in the failing cases
come from those replica runs, which are not committed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With 2u by 2u units the reference alone charged the gates of 121 units on ibias when the
       high range was enabled. From both enables low the ring ran 34% slow 2.0 us after enable at
       the typical corner, and at the slow corner its first edge came at 2.35 us, after counting
       had started.
     - serious
     - The input diode and every bank unit are 1.4u by 1.4u, half the gate area of a 2u unit.
       The high-range settling is measured from both enables low on the extracted array (README).
     - model bench block runs at every corner (settling table), model_agreement.
   * - D2
     - With range_hi held high in power-down, the 114 high-range units leak through their drain
       switch into the clamped vbp, 1.09 uA at the fast corner.
     - moderate
     - None needed: rp_seq drives range_hi as the sampled range and bias_en together, so range_hi
       is low whenever bias_en is low, and reset clears it.
     - logic bench (tb_sequence), powerdown bench.
   * - D3
     - enable_settle has little margin on a chip whose bank current is low by mismatch: the mirror
       alone took 1.85 us to 5% at the slow corner with 76 nA, about 3 sigma below 99 nA.
     - minor
     - Open. The row is met on the nominal chip (settle bench, slow corner), and a low-current
       mismatch chip is not run at the slow corner. The smaller units of D1 raise the bank's
       mismatch from about 6% to about 9% a chip (hand estimate), which takes some of this margin.
     - settle bench.

Review of the readout clock and the high-range step
---------------------------------------------------

Two changes made to cut the run time of the whole-macro runs were reviewed from the specification,
the plan and a description of the changes, by reading and hand calculation only. The first lets
clk run at 40 MHz outside an evaluation (reset, the start edge and the readout of count), with the
logic timed at 25 ns, so that the whole-macro runs read the 17 counts in about 0.5 us instead of
2.1 us. The evaluation itself still runs on the 8 MHz clock. The second moves every high-range run
from trapezoidal integration with xmu 0.49 at 0.05 ns to xmu 0.45 at 0.12 ns (trtol 20 was added
after the review).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The count register loads counts[sel] at the clk edge after sel changes, and the post script
       reads each ring in the middle of its sel stretch. If sel first stepped 20 ns after the done
       edge, with the first readout edge at 75 ns, rings 1 and 2 would both read ring 0's count,
       and a run that stopped before the edge that loads ring 16 would read ring 15's count for it.
     - moderate
     - None needed in the testbench as built, which the description did not give in full. sel
       first steps 20 ns after the first readout edge (95 ns after done), the readout clock has no
       pulse limit, and the run stops 20 ns after the edge that loads ring 16, so every ring is
       read 7.5 ns after its load.
     - macro bench (every count against its ring's clock-buffer edges), model bench runs at the
       typical corner in both ranges, where every count equalled its edges. The testbench change
       was later withdrawn because mismatch chips stopped on a rejected step (doc/failures.rst).
   * - K2
     - The testbench changes sel 20 ns after a clk edge and start 12.5 ns after one, while the SDC
       took inputs as arriving at most 5 ns after an edge. A zero-delay simulation of the RTL cannot
       show the difference.
     - minor
     - Every input is constrained as arriving up to 20 ns after a clk edge, and the flow closes
       with it. The datasheet says that count follows sel at the next clk edge.
     - flow bench (setup and hold slack at the slow and fast Liberty).
   * - K3
     - xmu 0.45 at 0.12 ns meets the quarter-step check at the typical corner because the damping
       reads a ring fast and the trapezoidal rule reads it slow, and a fit of the two errors
       predicted that at the fast corner (278 MHz) the same check would read about 0.33% apart.
     - minor
     - The check was run at the fast corner on ring 8: 276.5461 MHz at 0.12 ns against
       276.9936 MHz at 0.03 ns (-0.162%), inside 0.2%, with trtol at 20 as the benches run it
       (+0.046% with trtol at 7). The model's block runs and the macro runs
       share the step, so model_agreement shares the error. The datasheet's saturation margin at
       96 high-range cycles comes from the chip bench, which keeps xmu 0.49 at 0.25 ns.
     - doc/failures.rst (step checks), model bench at every corner.
