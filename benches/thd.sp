posy-ladder THD of a full-scale tone, 0.8 Vpp differential, in test mode

* ==============================================================================
* thd.sp  THD of a full-scale tone at the bisected code
* ==============================================================================

.include $ROOT/cells/posy_wave_shunt.spice
.include $ROOT/cells/posy_master.spice
.include $ROOT/cells/posy_ladder.spice

* The last 200 us of the run hold whole periods of 10 kHz (2) and of 95 kHz
* (19) on the 50 ns grid, so thd.py can take either.
.param tone = 10k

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

Vinp inp_src 0 dc {vdd/2} ac  0.5 sin({vdd/2}  0.2 {tone} 0)
Vinn inn_src 0 dc {vdd/2} ac -0.5 sin({vdd/2} -0.2 {tone} 0)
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
+ xdut.l1_b1p xdut.l1_b1n xdut.l1_b2p xdut.l1_b2n xdut.c2_b1p xdut.c2_b1n
+ xdut.c2_b2p xdut.c2_b2n xdut.l3_b1p xdut.l3_b1n

* Every operating point here feeds small-signal runs or a long transient, so
* a 3 us pseudo-transient serves: the steps bench's 32 edges moved by 0.02 %
* at most against the configured 5 us one, at the three corners.
optran 0 0 0 10n 3u 0

* the supply from its source, so that no operating point is spent on it
let supply_now = @vdd[dc]
set supply = "$&supply_now"

* ------------------------------------------------------------------------------
* Code by a 5-step ac bisection on the edge, then the nearer neighbour
* ------------------------------------------------------------------------------

setplot const
let vdd_value = $supply
let target = 116.7e3
let code = 0
let weight = 16
let failed_measures = 0
let best_error = 1e9
let measured = vector(32) * 0

let step = 0
dowhile step < 7

  * steps 0 to 4 try a bit, steps 5 and 6 try the result and its upper neighbour
  if step lt 5
    let trial = code + weight
  else
    let trial = code + step - 5
  end
  let trial = trial - 32 * (trial gt 31)

  * steps 5 and 6 mostly repeat a code of the bisection, whose edge is kept
  let known = measured[trial]
  if known gt 0
    set edge = "$&known"
  else
    let bit = trial - 2*floor(trial/2)
    let force = bit * vdd_value
    alter vforce0 dc = $&force
    let bit = floor(trial/2) - 2*floor(trial/4)
    let force = bit * vdd_value
    alter vforce1 dc = $&force
    let bit = floor(trial/4) - 2*floor(trial/8)
    let force = bit * vdd_value
    alter vforce2 dc = $&force
    let bit = floor(trial/8) - 2*floor(trial/16)
    let force = bit * vdd_value
    alter vforce3 dc = $&force
    let bit = floor(trial/16)
    let force = bit * vdd_value
    alter vforce4 dc = $&force

    ac dec 50 10k 1meg
    .include $ROOT/benches/measure_edge.inc
    set edge = "$&f3db"
    destroy

    setplot const
    let measured[trial] = $edge
  end

  if $edge le 0
    let failed_measures = failed_measures + 1
  end
  if step lt 5
    * more capacitance lowers the edge, so keep the bit while the edge is high
    if $edge gt target
      let code = trial
    end
    let weight = weight / 2
  else
    if abs($edge - target) lt best_error
      let best_error = abs($edge - target)
      let best_code = trial
    end
  end
  let step = step + 1
end

let code = best_code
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
echo "code = $&code"
echo "failed_measures = $&failed_measures"

* ------------------------------------------------------------------------------
* Full-scale tone: 100 us to settle, 200 us recorded
* ------------------------------------------------------------------------------

tran 50n 300u 0 50n

* least distance of any OTA output from a rail while the tone is recorded
let top = 0
let bottom = vdd_value
foreach node xdut.l1_b1p xdut.l1_b1n xdut.l1_b2p xdut.l1_b2n xdut.c2_b1p xdut.c2_b1n xdut.c2_b2p xdut.c2_b2n xdut.l3_b1p xdut.l3_b1n outp outn
  meas tran node_high max v($node) from=100u to=300u
  meas tran node_low min v($node) from=100u to=300u
  let top = max(top, node_high)
  let bottom = min(bottom, node_low)
end
let headroom_top_mv = 1e3 * (vdd_value - top)
let headroom_bottom_mv = 1e3 * bottom
echo "headroom_top_mv = $&headroom_top_mv"
echo "headroom_bottom_mv = $&headroom_bottom_mv"

linearize v(outp) v(outn)
let out = v(outp) - v(outn)
wrdata thd.data out
rusage all
.endc

.end
