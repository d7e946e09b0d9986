posy-ladder full-scale tone above the band, in test mode

* ==============================================================================
* tone_oob.sp  Out-of-band full-scale burst: residue, range, recovery
* ==============================================================================

.include $ROOT/cells/posy_wave_shunt.spice
.include $ROOT/cells/posy_master.spice
.include $ROOT/cells/posy_ladder.spice

.param tone = 1meg
.param code = 16
.csparam tone_hz = {tone}

* ------------------------------------------------------------------------------
* Supplies and pins, test mode at the given code
* ------------------------------------------------------------------------------

Vdd     vdd        0 dc {vdd}
Vclk    clk_src    0 dc 0
Vrst    rst_src    0 dc 0
Vstart  start_src  0 dc 0
Vtest   test_src   0 dc {vdd}
Vsel0   sel0_src   0 dc 0
Vsel1   sel1_src   0 dc 0
Vforce0 force0_src 0 dc {vdd*(code - 2*floor(code/2))}
Vforce1 force1_src 0 dc {vdd*(floor(code/2) - 2*floor(code/4))}
Vforce2 force2_src 0 dc {vdd*(floor(code/4) - 2*floor(code/8))}
Vforce3 force3_src 0 dc {vdd*(floor(code/8) - 2*floor(code/16))}
Vforce4 force4_src 0 dc {vdd*floor(code/16)}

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

* ------------------------------------------------------------------------------
* 0.8 Vpp differential burst from 5 us to 35 us, 500 ohm a side
* ------------------------------------------------------------------------------

Bburst  burst 0 v = '(time > 5u) * (time < 35u) * 0.2 * sin(2*3.14159265358979*{tone}*(time - 5u))'
Vinp    inp_src 0 dc {vdd/2}
Vinn    inn_src 0 dc {vdd/2}
Einp    inp_drive inp_src burst 0  1
Einn    inn_drive inn_src burst 0 -1
Rinp    inp_drive inp 500
Rinn    inn_drive inn 500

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

* KLU: see benches/steps.sp
.options klu

.control
save outp outn vcm vdd xdut.l1_b1p xdut.l1_b1n xdut.l1_b2p xdut.l1_b2n xdut.c2_b1p xdut.c2_b1n
+ xdut.c2_b2p xdut.c2_b2n xdut.l3_b1p xdut.l3_b1n

* 40 points a period of the tone
let step = 1 / (40 * tone_hz)
set step_time = "$&step"
tran $step_time 60u 0 $step_time

* ------------------------------------------------------------------------------
* Residue at the output during the burst, last 10 us
* ------------------------------------------------------------------------------

let out = v(outp) - v(outn)
meas tran out_rms rms out from=25u to=35u
let residue_db = 20 * log10(out_rms * sqrt(2) / 0.4)
echo "residue_db = $&residue_db"

* ------------------------------------------------------------------------------
* Range of every OTA output during the burst
* ------------------------------------------------------------------------------

meas tran h0 max v(xdut.l1_b1p) from=5u to=35u
meas tran h1 max v(xdut.l1_b1n) from=5u to=35u
meas tran h2 max v(xdut.l1_b2p) from=5u to=35u
meas tran h3 max v(xdut.l1_b2n) from=5u to=35u
meas tran h4 max v(xdut.c2_b1p) from=5u to=35u
meas tran h5 max v(xdut.c2_b1n) from=5u to=35u
meas tran h6 max v(xdut.c2_b2p) from=5u to=35u
meas tran h7 max v(xdut.c2_b2n) from=5u to=35u
meas tran h8 max v(xdut.l3_b1p) from=5u to=35u
meas tran h9 max v(xdut.l3_b1n) from=5u to=35u
meas tran h10 max v(outp) from=5u to=35u
meas tran h11 max v(outn) from=5u to=35u
meas tran l0 min v(xdut.l1_b1p) from=5u to=35u
meas tran l1 min v(xdut.l1_b1n) from=5u to=35u
meas tran l2 min v(xdut.l1_b2p) from=5u to=35u
meas tran l3 min v(xdut.l1_b2n) from=5u to=35u
meas tran l4 min v(xdut.c2_b1p) from=5u to=35u
meas tran l5 min v(xdut.c2_b1n) from=5u to=35u
meas tran l6 min v(xdut.c2_b2p) from=5u to=35u
meas tran l7 min v(xdut.c2_b2n) from=5u to=35u
meas tran l8 min v(xdut.l3_b1p) from=5u to=35u
meas tran l9 min v(xdut.l3_b1n) from=5u to=35u
meas tran l10 min v(outp) from=5u to=35u
meas tran l11 min v(outn) from=5u to=35u
let supply_v = v(vdd)[0]
let top = max(max(max(h0, h1), max(h2, h3)), max(max(h4, h5), max(h6, h7)))
let top = max(top, max(max(h8, h9), max(h10, h11)))
let bottom = min(min(min(l0, l1), min(l2, l3)), min(min(l4, l5), min(l6, l7)))
let bottom = min(bottom, min(min(l8, l9), min(l10, l11)))
let headroom_top_mv = 1e3 * (supply_v - top)
let headroom_bottom_mv = 1e3 * bottom
echo "headroom_top_mv = $&headroom_top_mv"
echo "headroom_bottom_mv = $&headroom_bottom_mv"

* ------------------------------------------------------------------------------
* Recovery: the output back within 2 mV of its level before the burst
* ------------------------------------------------------------------------------

meas tran before avg out from=3u to=5u
let settle_error = abs(out - before)
let outside = (time gt 35u) * (settle_error gt 2m) * time
let recover_us = 1e6 * (vecmax(outside) - 35u)
if recover_us < 0
  let recover_us = 0
end
meas tran final_error find settle_error at=60u
let final_error_mv = 1e3 * final_error
echo "recover_us = $&recover_us"
echo "final_error_mv = $&final_error_mv"
.endc

.end
