* ==============================================================================
* posy_comparator.spice  Clocked StrongARM comparator with SR latch
* ==============================================================================

.subckt posy_comparator vdd vss inp inn strobe out

* ------------------------------------------------------------------------------
* StrongARM core
* ------------------------------------------------------------------------------
* inp above inn pulls drain_p and latch_n low first, so latch_n falls and
* latch_p stays high.

* tail
XMtail               tail    strobe  vss     vss sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; fast discharge, minimum L as a switch

* input pair
XMinput_p            drain_p inp     tail    vss sg13_lv_nmos w=16u l=1u    ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; WL 16 um2, 1.4 mV sigma of the pair
XMinput_n            drain_n inn     tail    vss sg13_lv_nmos w=16u l=1u    ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; WL 16 um2, 1.4 mV sigma of the pair

* cross-coupled latch
XMlatch_n_n          latch_n latch_p drain_p vss sg13_lv_nmos w=4u  l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; WL 4 um2, offset divided by the pair gain
XMlatch_p_n          latch_p latch_n drain_n vss sg13_lv_nmos w=4u  l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; WL 4 um2, offset divided by the pair gain
XMlatch_n_p          latch_n latch_p vdd     vdd sg13_lv_pmos w=4u  l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; WL 4 um2, offset divided by the pair gain
XMlatch_p_p          latch_p latch_n vdd     vdd sg13_lv_pmos w=4u  l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; WL 4 um2, offset divided by the pair gain

* precharge while strobe is low
XMprecharge_latch_n  latch_n strobe  vdd     vdd sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, only charges tens of fF
XMprecharge_latch_p  latch_p strobe  vdd     vdd sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, only charges tens of fF
XMprecharge_drain_p  drain_p strobe  vdd     vdd sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; clears the memory of the last decision
XMprecharge_drain_n  drain_n strobe  vdd     vdd sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; clears the memory of the last decision

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* Each core output drives one inverter of its own, because a latch gate hung
* on the core loads the two sides by its held state and adds several mV of offset.

Xset_drive   set     latch_n vdd vss sg13g2_inv_1
Xclear_drive clear   latch_p vdd vss sg13g2_inv_1
Xset         held_b  set     held   vdd vss sg13g2_nor2_1
Xclear       held    clear   held_b vdd vss sg13g2_nor2_1
Xout         out     held    vdd vss sg13g2_buf_1

Cwire_latch_n latch_n vss 3f  ; wiring estimate
Cwire_latch_p latch_p vss 3f  ; wiring estimate

.ends posy_comparator
