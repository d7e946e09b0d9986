posy-ladder edge against every forced code in test mode

* ==============================================================================
* steps.sp  -3 dB frequency at forced codes 0 to 31
* ==============================================================================

.include $ROOT/cells/posy_wave_shunt.spice
.include $ROOT/cells/posy_master.spice
.include $ROOT/cells/posy_ladder.spice

Vdd     vdd    0 dc {vdd}
Vclk    clk_src    0 dc 0
Vrst    rst_src    0 dc 0
Vstart  start_src  0 dc 0
Vtest   test_src   0 dc {vdd}
Vsel0   sel0_src   0 dc 0
Vsel1   sel1_src   0 dc 0
Vforce0 force0_src 0 dc 0
Vforce1 force1_src 0 dc 0
Vforce2 force2_src 0 dc 0
Vforce3 force3_src 0 dc 0
Vforce4 force4_src 0 dc 0

Rclk    clk_src    clk         100
Rrst    rst_src    rst_n       1k
Rstart  start_src  tune_start  1k
Rtest   test_src   test_mode   1k
Rsel0   sel0_src   mux_sel0    1k
Rsel1   sel1_src   mux_sel1    1k
Rforce0 force0_src code_force0 1k
Rforce1 force1_src code_force1 1k
Rforce2 force2_src code_force2 1k
Rforce3 force3_src code_force3 1k
Rforce4 force4_src code_force4 1k

Vinp inp_src 0 dc {vdd/2} ac  0.5
Vinn inn_src 0 dc {vdd/2} ac -0.5
Rinp inp_src inp 500
Rinn inn_src inn 500

Xdut vdd 0 inp inn outp outn vcm clk rst_n tune_start tune_done
+ test_mode code_force0 code_force1 code_force2 code_force3 code_force4
+ code_search0 code_search1 code_search2 code_search3 code_search4
+ mux_sel0 mux_sel1 atest posy_ladder

Cadc_p outp 0 2p
Cadc_n outn 0 2p
Cpad   atest 0 10p

* pad load of every pin
Cclk     clk          0 1p
Crst     rst_n        0 1p
Cstart   tune_start   0 1p
Ctest    test_mode    0 1p
Csel0    mux_sel0     0 1p
Csel1    mux_sel1     0 1p
Cforce0  code_force0  0 1p
Cforce1  code_force1  0 1p
Cforce2  code_force2  0 1p
Cforce3  code_force3  0 1p
Cforce4  code_force4  0 1p
Cinp     inp          0 1p
Cinn     inn          0 1p
Cvcm     vcm          0 1p
Cdone    tune_done    0 1p
Csearch0 code_search0 0 1p
Csearch1 code_search1 0 1p
Csearch2 code_search2 0 1p
Csearch3 code_search3 0 1p
Csearch4 code_search4 0 1p

* KLU, because the default sparse solver spent 82 s of 102 s factoring in
* 40 us of the thd transient at slow_cold, against 1.2 s with KLU at the same
* time points and iterations. KLU breaks .noise, which no analysis here runs.
.options klu

.control
save outp outn vdd xdut.fcode0 xdut.fcode1 xdut.fcode2 xdut.fcode3 xdut.fcode4

* Every operating point here feeds a small-signal run, so gmin and source
* stepping come first and a 3 us pseudo-transient only where they fail.
optran 0 1 1 10n 3u 0

* The supply comes from its source and the bank gate levels from the
* operating point that each ac run keeps (op1, destroyed after each code),
* so that no operating point is found twice.
option keepopinfo
let supply_now = @vdd[dc]
set supply = "$&supply_now"

* accumulators live in the const plot, which outlasts every analysis
setplot const
let vdd_value = $supply
let edges = vector(32) * 0
let code_errors = 0
let failed_measures = 0
let code = 0

dowhile code < 32

  * code bits onto the forced pins
  let bit = code - 2*floor(code/2)
  let force = bit * vdd_value
  alter vforce0 dc = $&force
  let bit = floor(code/2) - 2*floor(code/4)
  let force = bit * vdd_value
  alter vforce1 dc = $&force
  let bit = floor(code/4) - 2*floor(code/8)
  let force = bit * vdd_value
  alter vforce2 dc = $&force
  let bit = floor(code/8) - 2*floor(code/16)
  let force = bit * vdd_value
  alter vforce3 dc = $&force
  let bit = floor(code/16)
  let force = bit * vdd_value
  alter vforce4 dc = $&force

  ac dec 50 1k 1meg
  .include $ROOT/benches/measure_edge.inc
  set edge = "$&f3db"
  destroy

  * bank gate levels from the operating point that the ac run keeps; a
  * missing plot leaves -1, which counts as an error
  set seen_code = "-1"
  setplot op1
  let half = v(vdd) / 2
  let seen = (v(xdut.fcode0) gt half) + 2*(v(xdut.fcode1) gt half) + 4*(v(xdut.fcode2) gt half)
  + + 8*(v(xdut.fcode3) gt half) + 16*(v(xdut.fcode4) gt half)
  set seen_code = "$&seen"
  destroy

  setplot const
  let edges[code] = $edge
  let seen_code = $seen_code
  if seen_code ne code
    let code_errors = code_errors + 1
  end
  if $edge le 0
    let failed_measures = failed_measures + 1
  end
  let code = code + 1
end

.include $ROOT/benches/measure_steps.inc
let f3db_code0_khz = edges[0] / 1e3
let f3db_code31_khz = edges[31] / 1e3

print edges
rusage all
echo "f3db_code0_khz = $&f3db_code0_khz"
echo "f3db_code31_khz = $&f3db_code31_khz"
echo "code_errors = $&code_errors"
echo "failed_measures = $&failed_measures"
.endc

.end
