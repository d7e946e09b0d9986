* ==============================================================================
* posy_tuning.spice  Tuning path: bias, master, comparator, mux, logic
* ==============================================================================

.subckt posy_tuning vdd vss vcm ibias_l1b1 ibias_l1b2 ibias_c2b1 ibias_c2b2
+ ibias_l3b1 ibias_l3b2 clk rst_n tune_start tune_done
+ code_search0 code_search1 code_search2 code_search3 code_search4
+ mux_sel0 mux_sel1 wave atest

* ------------------------------------------------------------------------------
* Bias and common mode
* ------------------------------------------------------------------------------

Xbias vdd vss vcm ibias_l1b1 ibias_l1b2 ibias_c2b1 ibias_c2b2 ibias_l3b1 ibias_l3b2
+ ibias_master ibias_spare posy_bias

* ibias7 has no consumer yet, so a diode load keeps its mirror in saturation
XMspare ibias_spare ibias_spare vss vss sg13_lv_nmos w=2u l=2u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; same load as an OTA input diode

* ------------------------------------------------------------------------------
* Tuning master and comparator
* ------------------------------------------------------------------------------

Xmaster vdd vss vcm ibias_master clk master_en int_reset chop
+ code_master0 code_master1 code_master2 code_master3 code_master4 intp intn posy_master

Xcomparator vdd vss intp intn strobe cmp posy_comparator

* ------------------------------------------------------------------------------
* Test mux to the pad
* ------------------------------------------------------------------------------

Xmux vdd vss intp wave mux_sel0 mux_sel1 atest posy_mux

* ------------------------------------------------------------------------------
* Search logic
* ------------------------------------------------------------------------------

* The logic runs in Verilator through d_cosim, because a used Icarus VVP
* cannot restart when ngspice rebuilds the instance at the next analysis.
* The logic is live in transient only; at an operating point its outputs
* read 0, so test mode takes the code through the kit muxes of posy_ladder.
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

.ends posy_tuning
