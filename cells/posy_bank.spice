* ==============================================================================
* posy_bank.spice  Two-segment 5-bit MIM bank with virtual-ground switches
* ==============================================================================

.subckt posy_bank vdd vss drive vg b0 b1 b2 b3 b4 b0_n b1_n b2_n b3_n b4_n

* Every bottom plate (MINUS) sits on drive and every top plate (PLUS) on the
* switched side, so that the bottom plates' substrate parasitic loads the driven
* node and not the virtual ground.

* The complements b0_n to b4_n come from one inverter a bit outside the bank
* (posy_ladder for the 24 filter banks, posy_master for its two), so that no
* bank repeats the same five static inverters.

* ------------------------------------------------------------------------------
* Lower segment: C0 and units Cu
* ------------------------------------------------------------------------------
* The switches to vg see only vcm of gate drive at vcm of source. L = 0.3 um
* gives the lowest Ron for a given width, because the halo implant raises the
* threshold at shorter L. Each 2 um finger serves one unit Cu (Ron C about
* 0.9 ns at slow_cold). The shared diffusion (drain) faces vg.

* fixed part
* C0 centres the corners' codes. It is drawn as 26 pieces of 9.08 um in the
* unit array: 3.253 pF with their edges, where one plate of 46.51 um gave 3.252 pF.
XCfixed01   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed02   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed03   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed04   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed05   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed06   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed07   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed08   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed09   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed10   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed11   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed12   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed13   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed14   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed15   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed16   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed17   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed18   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed19   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed20   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed21   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed22   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed23   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed24   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed25   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge
XCfixed26   vg     drive cap_cmim w=9.08u l=9.08u  ; C0 piece 0.125 pF with its edge

* bit 0
XClower0a   lower0 drive cap_cmim w=9.2u  l=9.2u   ; Cu 0.128 pF with its edge, 3.95 % of C0
XMlower0    vg     b0    lower0 vss sg13_lv_nmos w=2u  l=0.3u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; one 2 um finger a unit
XMlower0n   lower0 b0_n  drive  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; carries only junction charge
XMlower0p   lower0 b0    drive  vdd sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; carries only junction charge

* bit 1
XClower1a   lower1 drive cap_cmim w=9.2u  l=9.2u   ; Cu 0.128 pF with its edge, 3.95 % of C0
XClower1b   lower1 drive cap_cmim w=9.2u  l=9.2u   ; Cu 0.128 pF with its edge, 3.95 % of C0
XMlower1    vg     b1    lower1 vss sg13_lv_nmos w=4u  l=0.3u  ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u   ; one 2 um finger a unit
XMlower1n   lower1 b1_n  drive  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; carries only junction charge
XMlower1p   lower1 b1    drive  vdd sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; carries only junction charge

* bit 2
XClower2a   lower2 drive cap_cmim w=9.2u  l=9.2u   ; Cu 0.128 pF with its edge, 3.95 % of C0
XClower2b   lower2 drive cap_cmim w=9.2u  l=9.2u   ; Cu 0.128 pF with its edge, 3.95 % of C0
XClower2c   lower2 drive cap_cmim w=9.2u  l=9.2u   ; Cu 0.128 pF with its edge, 3.95 % of C0
XClower2d   lower2 drive cap_cmim w=9.2u  l=9.2u   ; Cu 0.128 pF with its edge, 3.95 % of C0
XMlower2    vg     b2    lower2 vss sg13_lv_nmos w=8u  l=0.3u  ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u   ; one 2 um finger a unit
XMlower2n   lower2 b2_n  drive  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; carries only junction charge
XMlower2p   lower2 b2    drive  vdd sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; carries only junction charge

* bit 3
XClower3a   lower3 drive cap_cmim w=9.2u  l=9.2u   ; Cu 0.128 pF with its edge, 3.95 % of C0
XClower3b   lower3 drive cap_cmim w=9.2u  l=9.2u   ; Cu 0.128 pF with its edge, 3.95 % of C0
XClower3c   lower3 drive cap_cmim w=9.2u  l=9.2u   ; Cu 0.128 pF with its edge, 3.95 % of C0
XClower3d   lower3 drive cap_cmim w=9.2u  l=9.2u   ; Cu 0.128 pF with its edge, 3.95 % of C0
XClower3e   lower3 drive cap_cmim w=9.2u  l=9.2u   ; Cu 0.128 pF with its edge, 3.95 % of C0
XClower3f   lower3 drive cap_cmim w=9.2u  l=9.2u   ; Cu 0.128 pF with its edge, 3.95 % of C0
XClower3g   lower3 drive cap_cmim w=9.2u  l=9.2u   ; Cu 0.128 pF with its edge, 3.95 % of C0
XClower3h   lower3 drive cap_cmim w=9.2u  l=9.2u   ; Cu 0.128 pF with its edge, 3.95 % of C0
XMlower3    vg     b3    lower3 vss sg13_lv_nmos w=16u l=0.3u  ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  ; one 2 um finger a unit
XMlower3n   lower3 b3_n  drive  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; carries only junction charge
XMlower3p   lower3 b3    drive  vdd sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; carries only junction charge

* ------------------------------------------------------------------------------
* Upper segment: (m - 1) C0 and units (m - 1) Cu, m = 1.64
* ------------------------------------------------------------------------------
* The units switch to the common plate upper, which b4 connects to vg. With b4
* low, upper is tied to drive, so that a unit whose bit is high still holds no
* charge.

* segment switch
* (m - 1) C0, m = 1.64, is drawn as 25 pieces of 7.4 um in the unit array:
* 2.083 pF with their edges, where one plate of 37.2 um gave 2.082 pF.
XCupper01   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper02   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper03   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper04   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper05   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper06   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper07   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper08   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper09   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper10   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper11   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper12   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper13   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper14   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper15   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper16   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper17   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper18   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper19   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper20   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper21   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper22   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper23   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper24   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XCupper25   upper  drive cap_cmim w=7.4u  l=7.4u   ; (m - 1) C0 piece 0.083 pF with its edge
XMupper     vg     b4    upper  vss sg13_lv_nmos w=40u l=0.3u  ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; carries up to 3.3 pF, Ron C 0.75 ns at slow_cold
XMuppern    upper  b4_n  drive  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; carries only junction charge
XMupperp    upper  b4    drive  vdd sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; carries only junction charge

* bit 0
XCupper0a   upper0 drive cap_cmim w=7.35u l=7.35u  ; (m - 1) Cu 0.082 pF with its edge, 0.64 Cu
XMupper0    upper  b0    upper0 vss sg13_lv_nmos w=2u  l=0.3u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; one 2 um finger a unit, 0.6 ns
XMupper0n   upper0 b0_n  drive  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; carries only junction charge
XMupper0p   upper0 b0    drive  vdd sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; carries only junction charge

* bit 1
XCupper1a   upper1 drive cap_cmim w=7.35u l=7.35u  ; (m - 1) Cu 0.082 pF with its edge, 0.64 Cu
XCupper1b   upper1 drive cap_cmim w=7.35u l=7.35u  ; (m - 1) Cu 0.082 pF with its edge, 0.64 Cu
XMupper1    upper  b1    upper1 vss sg13_lv_nmos w=4u  l=0.3u  ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u   ; one 2 um finger a unit, 0.6 ns
XMupper1n   upper1 b1_n  drive  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; carries only junction charge
XMupper1p   upper1 b1    drive  vdd sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; carries only junction charge

* bit 2
XCupper2a   upper2 drive cap_cmim w=7.35u l=7.35u  ; (m - 1) Cu 0.082 pF with its edge, 0.64 Cu
XCupper2b   upper2 drive cap_cmim w=7.35u l=7.35u  ; (m - 1) Cu 0.082 pF with its edge, 0.64 Cu
XCupper2c   upper2 drive cap_cmim w=7.35u l=7.35u  ; (m - 1) Cu 0.082 pF with its edge, 0.64 Cu
XCupper2d   upper2 drive cap_cmim w=7.35u l=7.35u  ; (m - 1) Cu 0.082 pF with its edge, 0.64 Cu
XMupper2    upper  b2    upper2 vss sg13_lv_nmos w=8u  l=0.3u  ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u   ; one 2 um finger a unit, 0.6 ns
XMupper2n   upper2 b2_n  drive  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; carries only junction charge
XMupper2p   upper2 b2    drive  vdd sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; carries only junction charge

* bit 3
XCupper3a   upper3 drive cap_cmim w=7.35u l=7.35u  ; (m - 1) Cu 0.082 pF with its edge, 0.64 Cu
XCupper3b   upper3 drive cap_cmim w=7.35u l=7.35u  ; (m - 1) Cu 0.082 pF with its edge, 0.64 Cu
XCupper3c   upper3 drive cap_cmim w=7.35u l=7.35u  ; (m - 1) Cu 0.082 pF with its edge, 0.64 Cu
XCupper3d   upper3 drive cap_cmim w=7.35u l=7.35u  ; (m - 1) Cu 0.082 pF with its edge, 0.64 Cu
XCupper3e   upper3 drive cap_cmim w=7.35u l=7.35u  ; (m - 1) Cu 0.082 pF with its edge, 0.64 Cu
XCupper3f   upper3 drive cap_cmim w=7.35u l=7.35u  ; (m - 1) Cu 0.082 pF with its edge, 0.64 Cu
XCupper3g   upper3 drive cap_cmim w=7.35u l=7.35u  ; (m - 1) Cu 0.082 pF with its edge, 0.64 Cu
XCupper3h   upper3 drive cap_cmim w=7.35u l=7.35u  ; (m - 1) Cu 0.082 pF with its edge, 0.64 Cu
XMupper3    upper  b3    upper3 vss sg13_lv_nmos w=16u l=0.3u  ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  ; one 2 um finger a unit, 0.6 ns
XMupper3n   upper3 b3_n  drive  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; carries only junction charge
XMupper3p   upper3 b3    drive  vdd sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; carries only junction charge

.ends posy_bank
