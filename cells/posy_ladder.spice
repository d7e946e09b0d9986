* ==============================================================================
* posy_ladder.spice  Self-tuned wave active lowpass, top level
* ==============================================================================

.subckt posy_ladder vdd vss inp inn outp outn vcm clk rst_n tune_start tune_done
+ test_mode code_force0 code_force1 code_force2 code_force3 code_force4
+ code_search0 code_search1 code_search2 code_search3 code_search4
+ mux_sel0 mux_sel1 atest

* ------------------------------------------------------------------------------
* Bias and common mode
* ------------------------------------------------------------------------------

Xbias vdd vss vcm ibias_l1b1 ibias_l1b2 ibias_c2b1 ibias_c2b2 ibias_l3b1 ibias_l3b2
+ ibias_master ibias_spare posy_bias

* ibias7 has no consumer yet, so a diode load keeps its mirror in saturation
XMspare ibias_spare ibias_spare vss vss sg13_lv_nmos w=2u l=2u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; same load as an OTA input diode

* ------------------------------------------------------------------------------
* Ladder: L1 series, C2 shunt, L3 series
* ------------------------------------------------------------------------------

* L1: A1 from the source, A2 from B1 of C2
XL1 vdd vss inp inn c2_b1p c2_b1n l1_b1p l1_b1n l1_b2p l1_b2n vcm
+ ibias_l1b1 ibias_l1b2 vdd fcode0 fcode1 fcode2 fcode3 fcode4
+ fcode0_n fcode1_n fcode2_n fcode3_n fcode4_n posy_wave_series

* C2: A1 from B2 of L1, A2 from B1 of L3
XC2 vdd vss l1_b2p l1_b2n l3_b1p l3_b1n c2_b1p c2_b1n c2_b2p c2_b2n vcm
+ ibias_c2b1 ibias_c2b2 vdd fcode0 fcode1 fcode2 fcode3 fcode4
+ fcode0_n fcode1_n fcode2_n fcode3_n fcode4_n posy_wave_shunt

* L3: A2 held at vcm, a matched load, so B2 is the output
XL3 vdd vss c2_b2p c2_b2n vcm vcm l3_b1p l3_b1n outp outn vcm
+ ibias_l3b1 ibias_l3b2 vdd fcode0 fcode1 fcode2 fcode3 fcode4
+ fcode0_n fcode1_n fcode2_n fcode3_n fcode4_n posy_wave_series

* wave wiring between two-ports, about 100 um each
Cwire_l1b2p l1_b2p vss 20f
Cwire_l1b2n l1_b2n vss 20f
Cwire_c2b1p c2_b1p vss 20f
Cwire_c2b1n c2_b1n vss 20f
Cwire_c2b2p c2_b2p vss 20f
Cwire_c2b2n c2_b2n vss 20f
Cwire_l3b1p l3_b1p vss 20f
Cwire_l3b1n l3_b1n vss 20f

* ------------------------------------------------------------------------------
* Filter code: searched, or forced in test mode
* ------------------------------------------------------------------------------

Xcode0 fcode0 code_search0 code_force0 test_mode vdd vss sg13g2_mux2_1
Xcode1 fcode1 code_search1 code_force1 test_mode vdd vss sg13g2_mux2_1
Xcode2 fcode2 code_search2 code_force2 test_mode vdd vss sg13g2_mux2_1
Xcode3 fcode3 code_search3 code_force3 test_mode vdd vss sg13g2_mux2_1
Xcode4 fcode4 code_search4 code_force4 test_mode vdd vss sg13g2_mux2_1

* each code line runs to 24 banks across the filter
Cwire_fcode0 fcode0 vss 100f
Cwire_fcode1 fcode1 vss 100f
Cwire_fcode2 fcode2 vss 100f
Cwire_fcode3 fcode3 vss 100f
Cwire_fcode4 fcode4 vss 100f

* complements for the tie switches of every filter bank
Xcode0_b fcode0_n fcode0 vdd vss sg13g2_inv_1
Xcode1_b fcode1_n fcode1 vdd vss sg13g2_inv_1
Xcode2_b fcode2_n fcode2 vdd vss sg13g2_inv_1
Xcode3_b fcode3_n fcode3 vdd vss sg13g2_inv_1
Xcode4_b fcode4_n fcode4 vdd vss sg13g2_inv_1
Cwire_fcode0_n fcode0_n vss 100f
Cwire_fcode1_n fcode1_n vss 100f
Cwire_fcode2_n fcode2_n vss 100f
Cwire_fcode3_n fcode3_n vss 100f
Cwire_fcode4_n fcode4_n vss 100f

* ------------------------------------------------------------------------------
* Tuning master and comparator
* ------------------------------------------------------------------------------

Xmaster vdd vss vcm ibias_master clk master_en int_reset chop
+ code_master0 code_master1 code_master2 code_master3 code_master4 intp intn posy_master

Xcomparator vdd vss intp intn strobe cmp posy_comparator

* ------------------------------------------------------------------------------
* Test mux to the pad
* ------------------------------------------------------------------------------

Xmux vdd vss intp l1_b1p mux_sel0 mux_sel1 atest posy_mux

* ------------------------------------------------------------------------------
* Search logic
* ------------------------------------------------------------------------------

* The logic runs in Verilator through d_cosim, because a used Icarus VVP
* cannot restart when ngspice rebuilds the instance at the next analysis.
* The logic is live in transient only; at an operating point its outputs
* read 0, so test mode takes the code through the kit muxes below.
* The input bridges keep a hysteresis: a single threshold let clk chatter
* across it and stopped the transient at slow_cold. Verilator is two-state,
* so the unknown level between the thresholds adds no clock edge.
.model posy_logic_in  adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
.model posy_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model posy_search d_cosim simulation="$ROOT/build/cosim/posy_search_cosim.so"

Ain [clk rst_n tune_start cmp] [d_clk d_rst_n d_tune_start d_cmp] posy_logic_in

Asearch [d_clk d_rst_n d_tune_start d_cmp]
+ [d_cs4 d_cs3 d_cs2 d_cs1 d_cs0 d_cm4 d_cm3 d_cm2 d_cm1 d_cm0
+  d_tune_done d_master_en d_int_reset d_chop d_strobe] posy_search

Aout [d_cs4 d_cs3 d_cs2 d_cs1 d_cs0 d_cm4 d_cm3 d_cm2 d_cm1 d_cm0
+     d_tune_done d_master_en d_int_reset d_chop d_strobe]
+    [q_cs4 q_cs3 q_cs2 q_cs1 q_cs0 q_cm4 q_cm3 q_cm2 q_cm1 q_cm0
+     q_tune_done q_master_en q_int_reset q_chop q_strobe] posy_logic_out

* kit buffers drive the analog blocks, as the output cells of the logic will
Xdrv_cs0 code_search0 q_cs0 vdd vss sg13g2_buf_1
Xdrv_cs1 code_search1 q_cs1 vdd vss sg13g2_buf_1
Xdrv_cs2 code_search2 q_cs2 vdd vss sg13g2_buf_1
Xdrv_cs3 code_search3 q_cs3 vdd vss sg13g2_buf_1
Xdrv_cs4 code_search4 q_cs4 vdd vss sg13g2_buf_1
Xdrv_cm0 code_master0 q_cm0 vdd vss sg13g2_buf_1
Xdrv_cm1 code_master1 q_cm1 vdd vss sg13g2_buf_1
Xdrv_cm2 code_master2 q_cm2 vdd vss sg13g2_buf_1
Xdrv_cm3 code_master3 q_cm3 vdd vss sg13g2_buf_1
Xdrv_cm4 code_master4 q_cm4 vdd vss sg13g2_buf_1
Xdrv_done tune_done q_tune_done vdd vss sg13g2_buf_1
Xdrv_men master_en q_master_en vdd vss sg13g2_buf_1
Xdrv_ires int_reset q_int_reset vdd vss sg13g2_buf_1
Xdrv_chop chop q_chop vdd vss sg13g2_buf_1
Xdrv_strobe strobe q_strobe vdd vss sg13g2_buf_1

.ends posy_ladder
