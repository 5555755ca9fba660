* rhoprint whole macro, transistors with the logic in icarus
.include spice/rp_bias.sp
.include spice/rp_mirror.sp
.include spice/rp_array.sp
.include spice/rp_analog.sp
.include spice/rp_macro.sp

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

.param range=0 cycles=32
.param period=125n

* sequence
* clk rises at 62.5 ns and every period after. rst_n rises after the first clk edge, so reset is
* also taken on a clock edge, and start rises ahead of the third edge after it (437.5 ns), the
* earliest edge that the sequencer takes.
.param t_accept=437.5n
.param t_done={t_accept + (max(cycles, 1) + 23)*period}
.param t_sel={t_done + 100n}
.param t_stop={t_sel + 16*period}

* counting window, from the mid-rise of the clk edge that raises window to the one that drops it
.param t_from={t_accept + 17*period + 0.5n}
.param t_to={t_from + max(cycles, 1)*period}

* bench inputs
* every logic input comes from a source with 1 ns edges through 1 kohm into 5 fF
vclock clk_src 0 pulse(0 {vddd} 62.5n 1n 1n 61.5n {period})
vreset rst_src 0 pwl(0 0 100n 0 101n {vddd})
vstart start_src 0 pwl(0 0 375n 0 376n {vddd} 625n {vddd} 626n 0)
vrange range_src 0 {range*vddd}
rclock clk_src clk_a 1k
rreset rst_src rst_a 1k
rstart start_src start_a 1k
rrange range_src range_a 1k
cclock clk_a 0 5f
creset rst_a 0 5f
cstart start_a 0 5f
crange range_a 0 5f

* window length
vcycles0 cycles0 0 {vddd*(floor(cycles/1) - 2*floor(cycles/2))}
vcycles1 cycles1 0 {vddd*(floor(cycles/2) - 2*floor(cycles/4))}
vcycles2 cycles2 0 {vddd*(floor(cycles/4) - 2*floor(cycles/8))}
vcycles3 cycles3 0 {vddd*(floor(cycles/8) - 2*floor(cycles/16))}
vcycles4 cycles4 0 {vddd*(floor(cycles/16) - 2*floor(cycles/32))}
vcycles5 cycles5 0 {vddd*(floor(cycles/32) - 2*floor(cycles/64))}
vcycles6 cycles6 0 {vddd*(floor(cycles/64) - 2*floor(cycles/128))}
vcycles7 cycles7 0 {vddd*(floor(cycles/128) - 2*floor(cycles/256))}
vcycles8 cycles8 0 {vddd*(floor(cycles/256) - 2*floor(cycles/512))}

* readout select
* sel counts up one ring every clk cycle once done is high. each step lands 100 ns after a clk edge,
* so count is loaded 25 ns later and holds for the rest of the step.
vsel0 sel0_src 0 pulse(0 {vddd} {t_sel} 1n 1n {period - 1n} {2*period})
vsel1 sel1_src 0 pulse(0 {vddd} {t_sel + period} 1n 1n {2*period - 1n} {4*period})
vsel2 sel2_src 0 pulse(0 {vddd} {t_sel + 3*period} 1n 1n {4*period - 1n} {8*period})
vsel3 sel3_src 0 pulse(0 {vddd} {t_sel + 7*period} 1n 1n {8*period - 1n} {16*period})
vsel4 sel4_src 0 pulse(0 {vddd} {t_sel + 15*period} 1n 1n {16*period - 1n} {32*period})
rsel0 sel0_src sel0 1k
rsel1 sel1_src sel1 1k
rsel2 sel2_src sel2 1k
rsel3 sel3_src sel3 1k
rsel4 sel4_src sel4 1k
csel0 sel0 0 5f
csel1 sel1 0 5f
csel2 sel2 0 5f
csel3 sel3 0 5f
csel4 sel4 0 5f

* bridges
.model to_logic adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=50p fall_delay=50p)
.model to_analog dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p t_fall=100p)
ainputs [clk_a rst_a start_a range_a cycles8 cycles7 cycles6 cycles5 cycles4 cycles3 cycles2 cycles1 cycles0
+ sel4 sel3 sel2 sel1 sel0]
+ [d_clk d_rst_n d_start d_range d_cycles8 d_cycles7 d_cycles6 d_cycles5 d_cycles4 d_cycles3 d_cycles2 d_cycles1 d_cycles0
+ d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] to_logic
arings [ck16 ck15 ck14 ck13 ck12 ck11 ck10 ck9 ck8 ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0]
+ [d_ro16 d_ro15 d_ro14 d_ro13 d_ro12 d_ro11 d_ro10 d_ro9 d_ro8 d_ro7 d_ro6 d_ro5 d_ro4 d_ro3 d_ro2 d_ro1 d_ro0] to_logic
aoutputs [d_resp15 d_resp14 d_resp13 d_resp12 d_resp11 d_resp10 d_resp9 d_resp8 d_resp7 d_resp6 d_resp5 d_resp4
+ d_resp3 d_resp2 d_resp1 d_resp0 d_done d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4
+ d_count3 d_count2 d_count1 d_count0 d_bias_en d_ring_en d_range_hi d_sat]
+ [resp15 resp14 resp13 resp12 resp11 resp10 resp9 resp8 resp7 resp6 resp5 resp4
+ resp3 resp2 resp1 resp0 done count11 count10 count9 count8 count7 count6 count5 count4
+ count3 count2 count1 count0 bias_en_d ring_en_d range_hi_d sat] to_analog

* logic
.model logic d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/logic/rp_logic.vvp"]
alogic [d_clk d_rst_n d_start d_range d_cycles8 d_cycles7 d_cycles6 d_cycles5 d_cycles4 d_cycles3 d_cycles2 d_cycles1
+ d_cycles0 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_ro16 d_ro15 d_ro14 d_ro13 d_ro12 d_ro11 d_ro10 d_ro9 d_ro8 d_ro7
+ d_ro6 d_ro5 d_ro4 d_ro3 d_ro2 d_ro1 d_ro0]
+ [d_resp15 d_resp14 d_resp13 d_resp12 d_resp11 d_resp10 d_resp9 d_resp8 d_resp7 d_resp6 d_resp5 d_resp4 d_resp3
+ d_resp2 d_resp1 d_resp0 d_done d_sat d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4
+ d_count3 d_count2 d_count1 d_count0 d_bias_en d_ring_en d_range_hi] logic

* analog part
xmacro vdda vddd 0 bias_en_d ring_en_d range_hi_d
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 rp_macro

* window edges, as constant columns beside the waveforms for the post script
vfrom window_from 0 {t_from}
vto window_to 0 {t_to}

* integration
* trtol back at its default of 7, which ngspice lowers to 1 for any circuit with xspice devices.
* the low range runs gear at 0.5 ns, where a ring read within 0.15% of its 0.125 ns figure, because
* trapezoidal integration at that cap once rejected a step after the logic had run past it (time
* reversal in the icarus shim), which voids the run. the high range runs trapezoidal with a trace
* of damping at 0.05 ns, within 0.06% of its 0.0125 ns figure, where gear read 0.24% slow. at that
* cap at most 11 steps of 129,000 were rejected at any corner, none after the logic had moved on
.option method=gear
.param step_cap={range > 0.5 ? 0.05n : 0.5n}
.csparam high_range={range}
.save v(vddd) v(done) v(sat) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
+ v(resp0) v(resp1) v(resp2) v(resp3) v(resp4) v(resp5) v(resp6) v(resp7) v(resp8) v(resp9) v(resp10) v(resp11)
+ v(resp12) v(resp13) v(resp14) v(resp15)
+ v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(ck8) v(ck9) v(ck10) v(ck11) v(ck12) v(ck13) v(ck14) v(ck15) v(ck16)
+ v(window_from) v(window_to)

* the record starts just ahead of the window. the cap also holds in the idle phases, because a
* transient has one cap and the running rings need it.
.tran {step_cap/2} {t_stop} {t_from - 20n} {step_cap}

.control
set xtrtol=7
if high_range > 0.5
  option method=trap xmu=0.49
end
run
rusage all
set wr_vecnames
set wr_singlescale
wrdata macro.txt vddd done sat sel0 sel1 sel2 sel3 sel4 count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 resp0 resp1 resp2 resp3 resp4 resp5 resp6 resp7 resp8 resp9 resp10 resp11 resp12 resp13 resp14 resp15 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 window_from window_to
.endc
.end
