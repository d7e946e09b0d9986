* ==============================================================================
* posy_mux.spice  Two-input transmission-gate test mux to the pad
* ==============================================================================

.subckt posy_mux vdd vss in1 in2 sel1 sel2 out

* ------------------------------------------------------------------------------
* Select decoding
* ------------------------------------------------------------------------------
* 11 turns both paths off, as 00 does, so that no select code ties the master
* integrator to the wave node.

Xselect1_b  sel1_b   sel1               vdd vss sg13g2_inv_1
Xselect2_b  sel2_b   sel2               vdd vss sg13g2_inv_1
Xpath1_b    path1_b  sel1     sel2_b    vdd vss sg13g2_nand2_1
Xpath2_b    path2_b  sel2     sel1_b    vdd vss sg13g2_nand2_1
Xpath1      path1    path1_b            vdd vss sg13g2_inv_1
Xpath2      path2    path2_b            vdd vss sg13g2_inv_1
Xidle       idle     path1    path2     vdd vss sg13g2_nor2_1

* ------------------------------------------------------------------------------
* Transmission gates
* ------------------------------------------------------------------------------
* The wave node swings from 0.28 to 0.80 V at 1.08 V, where neither device
* alone conducts across the range.

XMpass1_n in1  path1   tap  vss  sg13_lv_nmos  w=8u  l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; Ron 3 kOhm at mid supply and slow_cold, below the series R
XMpass1_p in1  path1_b tap  vdd  sg13_lv_pmos  w=16u l=0.13u  ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; twice the NMOS for weaker holes
XMpass2_n in2  path2   tap  vss  sg13_lv_nmos  w=8u  l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; same as the first path
XMpass2_p in2  path2_b tap  vdd  sg13_lv_pmos  w=16u l=0.13u  ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; same as the first path

* Both paths off, the shared node is held at vss, so that what leaks through
* the off gates is shunted before it reaches the pad.
XMidle    tap  idle    vss  vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; a few kOhm shunt is plenty against fF of coupling

* ------------------------------------------------------------------------------
* Series resistor to the pad
* ------------------------------------------------------------------------------

XRseries  tap  out  vss  rppd  w=1u  l=38.4u  ; 10 kOhm, hides the 10 pF pad from the observed node

Cwire_tap tap vss 10f  ; wiring estimate

.ends posy_mux
