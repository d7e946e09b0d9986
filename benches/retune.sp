posy-ladder search under a full-scale 10 kHz tone, filter in normal mode

* ==============================================================================
* retune.sp  Code step under signal at the end of a search
* ==============================================================================

.include $ROOT/cells/posy_wave_shunt.spice
.include $ROOT/cells/posy_master.spice
.include $ROOT/cells/posy_ladder.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* The filter holds the reset code (13) from rst_n until the search ends on
* the clock edge at search_end, when it takes the searched code (12 at tt).
* That single step under signal is the one a re-search after a small
* temperature change makes. The tone runs from tone_start, and the run ends
* 50 us after the step.

.param    search_end   = 109.5u
.param    tone_start   = 2u
.csparam  search_end_s = {search_end}
.csparam  tone_start_s = {tone_start}

* ------------------------------------------------------------------------------
* Supplies and digital pins, as in tune.sp
* ------------------------------------------------------------------------------

Vdd     vdd    0 dc {vdd} pwl(0 0 1u {vdd})

Vclk    clk_src    0 dc 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)
Vrst    rst_src    0 dc {vdd} pwl(0 0 1u 0 1.005u {vdd})
Vstart  start_src  0 dc 0 pwl(0 0 1.2u 0 1.205u {vdd})
Vtest   test_src   0 dc 0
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

* pads
Cpad_clk     clk          0 1p
Cpad_rst     rst_n        0 1p
Cpad_start   tune_start   0 1p
Cpad_test    test_mode    0 1p
Cpad_sel0    mux_sel0     0 1p
Cpad_sel1    mux_sel1     0 1p
Cpad_force0  code_force0  0 1p
Cpad_force1  code_force1  0 1p
Cpad_force2  code_force2  0 1p
Cpad_force3  code_force3  0 1p
Cpad_force4  code_force4  0 1p
Cpad_done    tune_done    0 1p
Cpad_search0 code_search0 0 1p
Cpad_search1 code_search1 0 1p
Cpad_search2 code_search2 0 1p
Cpad_search3 code_search3 0 1p
Cpad_search4 code_search4 0 1p
Cpad_vcm     vcm          0 1p

* ------------------------------------------------------------------------------
* 0.8 Vpp differential at 10 kHz, 500 ohm a side
* ------------------------------------------------------------------------------

Vinp inp_src 0 dc {vdd/2} ac  0.5 sin({vdd/2}  0.2 10k {tone_start})
Vinn inn_src 0 dc {vdd/2} ac -0.5 sin({vdd/2} -0.2 10k {tone_start})
Rinp inp_src inp 500
Rinn inn_src inn 500
Cpad_inp inp 0 1p
Cpad_inn inn 0 1p

* ------------------------------------------------------------------------------
* Filter, ADC load and test pad
* ------------------------------------------------------------------------------

Xdut vdd 0 inp inn outp outn vcm clk rst_n tune_start tune_done
+ test_mode code_force0 code_force1 code_force2 code_force3 code_force4
+ code_search0 code_search1 code_search2 code_search3 code_search4
+ mux_sel0 mux_sel1 atest posy_ladder

Cadc_p outp 0 2p
Cadc_n outn 0 2p
Cpad   atest 0 10p

* KLU: see benches/steps.sp. This deck runs no noise analysis.
.options klu

.control
save vdd outp outn tune_done xdut.xtuning.master_en
+ code_search0 code_search1 code_search2 code_search3 code_search4
+ xdut.fcode0 xdut.fcode1 xdut.fcode2 xdut.fcode3 xdut.fcode4
+ xdut.l1_b1p xdut.l1_b1n xdut.l1_b2p xdut.l1_b2n xdut.c2_b1p xdut.c2_b1n
+ xdut.c2_b2p xdut.c2_b2n xdut.l3_b1p xdut.l3_b1n

* ------------------------------------------------------------------------------
* Power-up, search and code step under the tone
* ------------------------------------------------------------------------------

* same charge tolerance and step cap as tune.sp
let t_stop = search_end_s + 50.5u
option chgtol=1e-13
tran 10n $&t_stop 0 20n
option chgtol=1e-14

let t_supply = search_end_s + 2.5u
meas tran vsupply find v(vdd) at=$&t_supply
let half = vsupply / 2

meas tran done_at when v(tune_done)=$&half rise=1
let read_at = done_at + 1u
let done_late = abs(done_at - search_end_s) gt 0.5u
meas tran done find v(tune_done) at=$&read_at
meas tran en_idle find v(xdut.xtuning.master_en) at=$&read_at
meas tran s0 find v(code_search0) at=$&read_at
meas tran s1 find v(code_search1) at=$&read_at
meas tran s2 find v(code_search2) at=$&read_at
meas tran s3 find v(code_search3) at=$&read_at
meas tran s4 find v(code_search4) at=$&read_at
let b0 = s0 gt half
let b1 = s1 gt half
let b2 = s2 gt half
let b3 = s3 gt half
let b4 = s4 gt half
let code = b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4
let tuned = (done gt half) * (en_idle lt half) * (1 - done_late)
echo "code = $&code"
echo "tune_done_ok = $&tuned"
echo "supply_v = $&vsupply"
let tone_start_us = 1e6 * tone_start_s
echo "tone_start_us = $&tone_start_us"
set found_code = "$&code"
set supply_text = "$&vsupply"

* the filter's code lines, the output and every OTA output, for the records
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata retune.data out v(xdut.fcode0) v(xdut.fcode1) v(xdut.fcode2) v(xdut.fcode3) v(xdut.fcode4)
+ v(xdut.l1_b1p) v(xdut.l1_b1n) v(xdut.l1_b2p) v(xdut.l1_b2n) v(xdut.c2_b1p) v(xdut.c2_b1n)
+ v(xdut.c2_b2p) v(xdut.c2_b2n) v(xdut.l3_b1p) v(xdut.l3_b1n) v(outp) v(outn)
destroy

* ------------------------------------------------------------------------------
* Response at 10 kHz in test mode at the reset code and the searched code
* ------------------------------------------------------------------------------

* The ideal outputs before and after the step are the tone through these two
* responses. The ramped sources are made flat, as in tune.sp, and the bank
* gate levels come from the operating point that each ac run keeps.
alter @vdd[pwl] = [ 0 $supply_text 1 $supply_text ]
alter @vrst[pwl] = [ 0 $supply_text 1 $supply_text ]
alter @vstart[pwl] = [ 0 0 1 0 ]
alter vtest dc = $supply_text
optran 0 1 1 10n 5u 0
option keepopinfo

setplot const
let supply_value = $supply_text
let forced_codes = vector(2)
let forced_codes[0] = 13
let forced_codes[1] = $found_code
let pass = 0
dowhile pass < 2
  let forced = forced_codes[pass]
  let bit = forced - 2*floor(forced/2)
  let force = bit * supply_value
  alter vforce0 dc = $&force
  let bit = floor(forced/2) - 2*floor(forced/4)
  let force = bit * supply_value
  alter vforce1 dc = $&force
  let bit = floor(forced/4) - 2*floor(forced/8)
  let force = bit * supply_value
  alter vforce2 dc = $&force
  let bit = floor(forced/8) - 2*floor(forced/16)
  let force = bit * supply_value
  alter vforce3 dc = $&force
  let bit = floor(forced/16)
  let force = bit * supply_value
  alter vforce4 dc = $&force

  ac lin 1 10k 10k
  let h = v(outp) - v(outn)
  let h_real = real(h)
  let h_imag = imag(h)
  set h_real = "$&h_real"
  set h_imag = "$&h_imag"
  destroy

  * a missing operating point leaves -1, which reads as a wrong code
  set seen_code = "-1"
  setplot op1
  let level = v(vdd) / 2
  let seen = (v(xdut.fcode0) gt level) + 2*(v(xdut.fcode1) gt level) + 4*(v(xdut.fcode2) gt level)
  + + 8*(v(xdut.fcode3) gt level) + 16*(v(xdut.fcode4) gt level)
  set seen_code = "$&seen"
  destroy

  setplot const
  if pass eq 0
    echo "h10k_before_re = $h_real"
    echo "h10k_before_im = $h_imag"
    echo "code_before = $&forced"
    echo "seen_before = $seen_code"
  else
    echo "h10k_after_re = $h_real"
    echo "h10k_after_im = $h_imag"
    echo "code_after = $&forced"
    echo "seen_after = $seen_code"
  end
  let pass = pass + 1
end

rusage all
.endc

.end
