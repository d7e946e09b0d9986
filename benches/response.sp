posy-ladder differential response in test mode at a forced code

* ==============================================================================
* response.sp  Edge, passband and response from 100 Hz to 10 MHz
* ==============================================================================

.include $ROOT/cells/posy_wave_shunt.spice
.include $ROOT/cells/posy_master.spice
.include $ROOT/cells/posy_ladder.spice

.param code         = 12
.param vcm_load_ohm = 1e15
.csparam code_value = {code}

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

* a neighbouring stage's load on vcm, none by default
Rvcm_load vcm 0 {vcm_load_ohm}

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

* KLU: see benches/steps.sp. This deck runs no noise analysis.
.options klu

.control
save outp outn vdd vcm xdut.fcode0 xdut.fcode1 xdut.fcode2 xdut.fcode3 xdut.fcode4
optran 0 1 1 10n 3u 0
option keepopinfo

ac dec 50 100 10meg
.include $ROOT/benches/measure_edge.inc
.include $ROOT/benches/measure_passband.inc
let f3db_khz = f3db / 1e3
meas ac gain_10k_db find hdb at=10k
echo "f3db_khz = $&f3db_khz"
echo "gain_dc_db = $&gain_dc_db"

set wr_singlescale
set wr_vecnames
let magnitude_db = hdb
let phase_deg = 180 / pi * cph(h)
wrdata response.data magnitude_db phase_deg

* bank gate levels and levels of the operating point kept by the ac run
setplot op1
let half = v(vdd) / 2
let seen = (v(xdut.fcode0) gt half) + 2*(v(xdut.fcode1) gt half) + 4*(v(xdut.fcode2) gt half)
+ + 8*(v(xdut.fcode3) gt half) + 16*(v(xdut.fcode4) gt half)
let code_error = abs(seen - code_value)
let output_cm_v = (v(outp) + v(outn)) / 2
echo "code_error = $&code_error"
echo "vcm_v = $&v(vcm)"
echo "output_cm_v = $&output_cm_v"
rusage all
.endc

.end
