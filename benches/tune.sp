posy-ladder power-up, search, idle, then test-mode ac and noise at the found code

* ==============================================================================
* tune.sp  Whole filter: power-up, on-chip search, edge, noise, power
* ==============================================================================

.include $ROOT/cells/posy_wave_shunt.spice
.include $ROOT/cells/posy_master.spice
.include $ROOT/cells/posy_ladder.spice
.include $ROOT/build/logic/power.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* The logic releases its reset on the clock edge at 2.5 us and takes
* tune_start two edges later, so the edge at 5.5 us starts the search. It
* takes 16 warm-up cycles and 18 cycles a bit, so the last bit is decided on
* the edge at search_end. Every later event and window of the deck follows it.

.param    search_end   = 111.5u
.csparam  search_end_s = {search_end}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdd     vdd    0 dc {vdd} pwl(0 0 1u {vdd})
Vbench  vbench 0 dc {vdd}

* ------------------------------------------------------------------------------
* Digital pins: reset ends with the ramp, the search starts right after it
* ------------------------------------------------------------------------------

Vclk    clk_src    0 dc 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)
Vrst    rst_src    0 dc {vdd} pwl(0 0 1u 0 1.005u {vdd})
Vstart  start_src  0 dc 0 pwl(0 0 1.2u 0 1.205u {vdd})
Vtest   test_src   0 dc 0
Vsel0   sel0_src   0 dc 0 pwl(0 {vdd} {search_end + 3.5u} {vdd} {search_end + 3.505u} 0)
Vsel1   sel1_src   0 dc 0 pwl(0 0 {search_end + 3.5u} 0 {search_end + 3.505u} {vdd})
Vforce0 force0_src 0 dc 0
Vforce1 force1_src 0 dc 0
Vforce2 force2_src 0 dc 0
Vforce3 force3_src 0 dc 0
Vforce4 force4_src 0 dc 0

Rclk    clk_src    clk        100
Rrst    rst_src    rst_n      1k
Rstart  start_src  tune_start 1k
Rtest   test_src   test_mode  1k
Rsel0   sel0_src   mux_sel0   1k
Rsel1   sel1_src   mux_sel1   1k
Rforce0 force0_src code_force0 1k
Rforce1 force1_src code_force1 1k
Rforce2 force2_src code_force2 1k
Rforce3 force3_src code_force3 1k
Rforce4 force4_src code_force4 1k

* pads
Cpad_clk    clk          0 1p
Cpad_rst    rst_n        0 1p
Cpad_start  tune_start   0 1p
Cpad_test   test_mode    0 1p
Cpad_sel0   mux_sel0     0 1p
Cpad_sel1   mux_sel1     0 1p
Cpad_force0 code_force0  0 1p
Cpad_force1 code_force1  0 1p
Cpad_force2 code_force2  0 1p
Cpad_force3 code_force3  0 1p
Cpad_force4 code_force4  0 1p
Cpad_done   tune_done    0 1p
Cpad_search0 code_search0 0 1p
Cpad_search1 code_search1 0 1p
Cpad_search2 code_search2 0 1p
Cpad_search3 code_search3 0 1p
Cpad_search4 code_search4 0 1p
Cpad_vcm    vcm          0 1p

* ------------------------------------------------------------------------------
* Signal source, 500 ohm a side; a 100 kHz tone follows the search
* ------------------------------------------------------------------------------

Vinp inp_src 0 dc {vdd/2} ac  0.5 sin({vdd/2}  0.2 100k {search_end + 4.5u})
Vinn inn_src 0 dc {vdd/2} ac -0.5 sin({vdd/2} -0.2 100k {search_end + 4.5u})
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

.control
save vdd vcm outp outn atest tune_done
+ code_search0 code_search1 code_search2 code_search3 code_search4
+ xdut.fcode0 xdut.fcode1 xdut.fcode2 xdut.fcode3 xdut.fcode4
+ xdut.fcode0_n xdut.fcode1_n xdut.fcode2_n xdut.fcode3_n xdut.fcode4_n
+ xdut.xtuning.intp xdut.l1_b1p xdut.l1_b1n xdut.l1_b2p xdut.l1_b2n xdut.c2_b1p xdut.c2_b1n
+ xdut.c2_b2p xdut.c2_b2n xdut.l3_b1p xdut.l3_b1n xdut.xtuning.master_en vdd#branch
+ xdut.xtuning.code_master0 xdut.xtuning.code_master1 xdut.xtuning.code_master2
+ xdut.xtuning.code_master3 xdut.xtuning.code_master4

* ------------------------------------------------------------------------------
* Power-up and search, the first analysis so that the logic is live
* ------------------------------------------------------------------------------

* The switched master's charges are a few pC, so a charge tolerance of 0.1 pC
* in the time-step control keeps its integrator within 1.3 mV of the default
* at the strobe (master bench at tt, codes 11 to 15; balance at code 12.101
* against 12.098) at about 40 % fewer points.
let t_stop = search_end_s + 24.5u
option chgtol=1e-13
tran 10n $&t_stop 0 20n
option chgtol=1e-14

let t_supply = search_end_s + 2.5u
meas tran vsupply find v(vdd) at=$&t_supply
let half = vsupply / 2

* tune_done rises on the edge that also sets code_search and code_master, so
* the codes are read one clock period later, with no bit in transit
meas tran done_at when v(tune_done)=$&half rise=1
let read_at = done_at + 1u
let done_late = abs(done_at - search_end_s) gt 0.5u

* searched code and the lines that reach the banks in normal mode
meas tran done find v(tune_done) at=$&read_at
meas tran en_idle find v(xdut.xtuning.master_en) at=$&read_at
meas tran s0 find v(code_search0) at=$&read_at
meas tran s1 find v(code_search1) at=$&read_at
meas tran s2 find v(code_search2) at=$&read_at
meas tran s3 find v(code_search3) at=$&read_at
meas tran s4 find v(code_search4) at=$&read_at
meas tran m0 find v(xdut.xtuning.code_master0) at=$&read_at
meas tran m1 find v(xdut.xtuning.code_master1) at=$&read_at
meas tran m2 find v(xdut.xtuning.code_master2) at=$&read_at
meas tran m3 find v(xdut.xtuning.code_master3) at=$&read_at
meas tran m4 find v(xdut.xtuning.code_master4) at=$&read_at
meas tran f0 find v(xdut.fcode0) at=$&read_at
meas tran f1 find v(xdut.fcode1) at=$&read_at
meas tran f2 find v(xdut.fcode2) at=$&read_at
meas tran f3 find v(xdut.fcode3) at=$&read_at
meas tran f4 find v(xdut.fcode4) at=$&read_at
meas tran g0 find v(xdut.fcode0_n) at=$&read_at
meas tran g1 find v(xdut.fcode1_n) at=$&read_at
meas tran g2 find v(xdut.fcode2_n) at=$&read_at
meas tran g3 find v(xdut.fcode3_n) at=$&read_at
meas tran g4 find v(xdut.fcode4_n) at=$&read_at

let b0 = s0 gt half
let b1 = s1 gt half
let b2 = s2 gt half
let b3 = s3 gt half
let b4 = s4 gt half
let code = b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4
* a search that ends off the logic's schedule also fails
let tuned = (done gt half) * (en_idle lt half) * (1 - done_late)
let code_master_differs = abs((m0 gt half) - b0) + abs((m1 gt half) - b1) + abs((m2 gt half) - b2)
+ + abs((m3 gt half) - b3) + abs((m4 gt half) - b4)
let path_errors = abs((f0 gt half) - b0) + abs((f1 gt half) - b1) + abs((f2 gt half) - b2)
+ + abs((f3 gt half) - b3) + abs((f4 gt half) - b4)
* the complement lines of the tie switches
let path_errors = path_errors + abs((g0 gt half) + b0 - 1) + abs((g1 gt half) + b1 - 1)
+ + abs((g2 gt half) + b2 - 1) + abs((g3 gt half) + b3 - 1) + abs((g4 gt half) + b4 - 1)

* every OTA output back at vcm after the ramp, before any tone
let cm_l1b1 = abs((xdut.l1_b1p + xdut.l1_b1n)/2 - vcm)
let cm_l1b2 = abs((xdut.l1_b2p + xdut.l1_b2n)/2 - vcm)
let cm_c2b1 = abs((xdut.c2_b1p + xdut.c2_b1n)/2 - vcm)
let cm_c2b2 = abs((xdut.c2_b2p + xdut.c2_b2n)/2 - vcm)
let cm_l3b1 = abs((xdut.l3_b1p + xdut.l3_b1n)/2 - vcm)
let cm_l3b2 = abs((outp + outn)/2 - vcm)
let t_last = search_end_s - 0.5u
meas tran e1 max cm_l1b1 from=20u to=$&t_last
meas tran e2 max cm_l1b2 from=20u to=$&t_last
meas tran e3 max cm_c2b1 from=20u to=$&t_last
meas tran e4 max cm_c2b2 from=20u to=$&t_last
meas tran e5 max cm_l3b1 from=20u to=$&t_last
meas tran e6 max cm_l3b2 from=20u to=$&t_last
let cm_errors = vector(6)
let cm_errors[0] = e1
let cm_errors[1] = e2
let cm_errors[2] = e3
let cm_errors[3] = e4
let cm_errors[4] = e5
let cm_errors[5] = e6
let ota_cm_error_mv = 1e3 * vecmax(cm_errors)

* supply power with the master idle, the logic's share from Liberty added
let t_from = search_end_s + 0.5u
let t_to = search_end_s + 3.5u
meas tran idle_current avg i(vdd) from=$&t_from to=$&t_to
let power_analog_mw = -1e3 * idle_current * vsupply
let power_mw = power_analog_mw + logic_power_mw

* test pad: the integrator during the last bit, one clock period at a time so
* that the charge packets average out, then the reflected wave of L1
let t_from = search_end_s - 13u
let t_to = search_end_s - 12u
meas tran pad_a avg v(atest) from=$&t_from to=$&t_to
meas tran int_a avg v(xdut.xtuning.intp) from=$&t_from to=$&t_to
let t_from = search_end_s - 9u
let t_to = search_end_s - 8u
meas tran pad_b avg v(atest) from=$&t_from to=$&t_to
meas tran int_b avg v(xdut.xtuning.intp) from=$&t_from to=$&t_to
let t_from = search_end_s - 5u
let t_to = search_end_s - 4u
meas tran pad_c avg v(atest) from=$&t_from to=$&t_to
meas tran int_c avg v(xdut.xtuning.intp) from=$&t_from to=$&t_to
let t_from = search_end_s - 2u
let t_to = search_end_s - 1u
meas tran pad_d avg v(atest) from=$&t_from to=$&t_to
meas tran int_d avg v(xdut.xtuning.intp) from=$&t_from to=$&t_to
let t_from = search_end_s - 15.5u
let t_to = search_end_s - 0.5u
meas tran int_swing pp v(xdut.xtuning.intp) from=$&t_from to=$&t_to
let pad_int_errors = vector(4)
let pad_int_errors[0] = abs(pad_a - int_a)
let pad_int_errors[1] = abs(pad_b - int_b)
let pad_int_errors[2] = abs(pad_c - int_c)
let pad_int_errors[3] = abs(pad_d - int_d)
let atest_int_error_pct = 100 * vecmax(pad_int_errors) / int_swing

let pad_wave_error = v(atest) - v(xdut.l1_b1p)
let t_from = search_end_s + 14.5u
meas tran wave_error rms pad_wave_error from=$&t_from to=$&t_stop
meas tran wave_swing pp v(xdut.l1_b1p) from=$&t_from to=$&t_stop
let atest_wave_error_pct = 100 * wave_error / wave_swing

echo "code = $&code"
set found_code = "$&code"
echo "tune_done_ok = $&tuned"
echo "code_master_differs = $&code_master_differs"
echo "code_path_errors = $&path_errors"
echo "ota_cm_error_mv = $&ota_cm_error_mv"
echo "power_analog_mw = $&power_analog_mw"
echo "power_mw = $&power_mw"
echo "atest_int_error_pct = $&atest_int_error_pct"
echo "atest_wave_error_pct = $&atest_wave_error_pct"

* ------------------------------------------------------------------------------
* Test mode at the found code
* ------------------------------------------------------------------------------

* The operating point comes from a pseudo-transient, which reads each source
* at t = 0, so the ramped sources are made flat at their final levels.
alter @vdd[pwl] = [ 0 $&vsupply 1 $&vsupply ]
alter @vrst[pwl] = [ 0 $&vsupply 1 $&vsupply ]
alter @vstart[pwl] = [ 0 0 1 0 ]
alter @vsel0[pwl] = [ 0 0 1 0 ]
alter @vsel1[pwl] = [ 0 0 1 0 ]
alter vtest dc = $&vsupply
alter vsel0 dc = 0
alter vsel1 dc = 0
let force = b0 * vsupply
alter vforce0 dc = $&force
let force = b1 * vsupply
alter vforce1 dc = $&force
let force = b2 * vsupply
alter vforce2 dc = $&force
let force = b3 * vsupply
alter vforce3 dc = $&force
let force = b4 * vsupply
alter vforce4 dc = $&force

* After the search transient the pseudo-transient alone can stop with timestep
* too small (mismatch sample 4 at tt), so gmin and source stepping go first.
optran 0 1 1 10n 5u 0
op
let half = v(vdd) / 2
let op_code = (v(xdut.fcode0) gt half) + 2*(v(xdut.fcode1) gt half) + 4*(v(xdut.fcode2) gt half)
+ + 8*(v(xdut.fcode3) gt half) + 16*(v(xdut.fcode4) gt half)
let op_code_error = abs(op_code - $found_code)
let op_supply_ua = -1e6 * i(vdd)
* core current of posy_bias, which only the tuning path's own mismatch draws
* set, for comparison with the search bench
let bias_ua = 1e6 * @n.xdut.xtuning.xbias.xmdiode.nsg13_lv_nmos[ids]
echo "op_bank_levels = $&v(xdut.fcode4) $&v(xdut.fcode3) $&v(xdut.fcode2) $&v(xdut.fcode1) $&v(xdut.fcode0)"
echo "op_code_error = $&op_code_error"
echo "op_supply_ua = $&op_supply_ua"
echo "bias_ua = $&bias_ua"

ac dec 100 1k 1meg
.include $ROOT/benches/measure_edge.inc
let f3db_khz = f3db / 1e3
echo "f3db_khz = $&f3db_khz"
.include $ROOT/benches/measure_passband.inc

save all
noise v(outp, outn) vinp dec 50 100 200k
setplot noise2
.include $ROOT/benches/measure_noise.inc
.endc

.end
