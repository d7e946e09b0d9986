* ==============================================================================
* posy_bias.spice  Constant-gm bias, start-up and vcm divider
* ==============================================================================

.subckt posy_bias vdd vss vcm ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------
XMdiode  ndiode ndiode vss   vss sg13_lv_nmos w=5u  l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; 5 uA unit, weak inversion
XMwide   pdiode ndiode degen vss sg13_lv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  ; four units, K = 4
XMmirror ndiode pdiode vdd   vdd sg13_lv_pmos w=5u  l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; 5 uA unit, long L for output ratio
XMpdiode pdiode pdiode vdd   vdd sg13_lv_pmos w=5u  l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; matches XMmirror
XRdegen  degen  vss    vss   rppd         w=1u  l=58.5u                                            ; 15 kOhm, sets 5 uA

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
XMpull  kick   vss    vdd    vdd sg13_lv_pmos w=0.5u l=20u  ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u   ; weak pull-up, 0.8 uA
XMsense kick   ndiode vss    vss sg13_lv_nmos w=5u   l=2u   ng=1 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u  ; one unit, sinks the pull-up while the core runs
XMkick  pdiode kick   ndiode vss sg13_lv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; pulls pdiode down while ndiode is at vss

* With no core current ndiode sits at vss, kick rises and XMkick draws current
* from pdiode into ndiode until XMsense takes kick back down.

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
XMout0 ibias0 pdiode vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; 10 uA, two units
XMout1 ibias1 pdiode vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; matches XMout0
XMout2 ibias2 pdiode vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; matches XMout0
XMout3 ibias3 pdiode vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; matches XMout0
XMout4 ibias4 pdiode vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; matches XMout0
XMout5 ibias5 pdiode vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; matches XMout0
XMout6 ibias6 pdiode vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; matches XMout0
XMout7 ibias7 pdiode vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; matches XMout0

* ------------------------------------------------------------------------------
* Common-mode reference
* ------------------------------------------------------------------------------
XRupper vdd vcm vss rhigh    w=1u  l=84.7u  ; 120 kOhm, 5 uA at 1.2 V
XRlower vcm vss vss rhigh    w=1u  l=84.7u  ; matches XRupper
XCvcm   vcm vss     cap_cmim w=36u l=36u    ; 1.9 pF, holds vcm against charge kicks

* ------------------------------------------------------------------------------
* Wiring estimates
* ------------------------------------------------------------------------------
Cwire_pdiode pdiode vss 30f  ; gate line to eight outputs
Cwire_vcm    vcm    vss 50f  ; vcm route to the consumers

.ends posy_bias
