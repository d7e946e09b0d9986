* ==============================================================================
* posy_ladder.spice  Self-tuned wave active lowpass, top level
* ==============================================================================

.include $ROOT/cells/posy_tuning.spice

.subckt posy_ladder vdd vss inp inn outp outn vcm clk rst_n tune_start tune_done
+ test_mode code_force0 code_force1 code_force2 code_force3 code_force4
+ code_search0 code_search1 code_search2 code_search3 code_search4
+ mux_sel0 mux_sel1 atest

* ------------------------------------------------------------------------------
* Tuning path
* ------------------------------------------------------------------------------

* The tuning path comes first, so that under one seed its devices take the
* same mismatch draws here as in the search bench, which instantiates it alone.
Xtuning vdd vss vcm ibias_l1b1 ibias_l1b2 ibias_c2b1 ibias_c2b2 ibias_l3b1 ibias_l3b2
+ clk rst_n tune_start tune_done code_search0 code_search1 code_search2 code_search3
+ code_search4 mux_sel0 mux_sel1 l1_b1p atest posy_tuning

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

.ends posy_ladder
