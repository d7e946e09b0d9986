posy-ladder power-up of vcm under a capacitive load, test mode

* ==============================================================================
* vcm_start.sp  vcm and output common mode after the supply ramp
* ==============================================================================

.include $ROOT/cells/posy_wave_shunt.spice
.include $ROOT/cells/posy_master.spice
.include $ROOT/cells/posy_ladder.spice

.param code       = 12
.param vcm_load_f = 0

Vdd     vdd        0 dc {vdd} pwl(0 0 1u {vdd})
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

* a neighbouring stage's load on vcm
Cvcm_load vcm 0 {vcm_load_f}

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
save vdd vcm outp outn

* the supply ramps over 1 us from zero, as in tune.sp
tran 10n 40u 0 50n
set wr_singlescale
set wr_vecnames
let output_cm = (v(outp) + v(outn)) / 2
wrdata vcm.data v(vcm) output_cm
meas tran vsupply find v(vdd) at=39u
set supply_text = "$&vsupply"
destroy all

* settled levels from the operating point with the supply flat
alter @vdd[pwl] = [ 0 $supply_text 1 $supply_text ]
optran 0 1 1 10n 3u 0
op
let vcm_final_v = v(vcm)
let output_cm_final_v = (v(outp) + v(outn)) / 2
echo "vcm_final_v = $&vcm_final_v"
echo "output_cm_final_v = $&output_cm_final_v"
rusage all
.endc

.end
