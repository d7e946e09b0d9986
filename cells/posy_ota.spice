* ==============================================================================
* posy_ota.spice  Two-stage Miller OTA with resistive CMFB
* ==============================================================================

.subckt posy_ota vdd vss inp inn outp outn vcm ibias en

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMswitch ibias en    nbias vss sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; series switch, 20 mV drop at slow_cold
XMdiode  nbias nbias vss   vss sg13_lv_nmos w=10u l=2u    ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u  ; 10 uA unit, weak inversion, long L for ratio
XMtail   tail  nbias vss   vss sg13_lv_nmos w=20u l=2u    ng=2 as=6.8p  ad=3.8p  ps=41.36u pd=20.76u  ; 20 uA, two units

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
XMinp         dropp inp   tail  vss sg13_lv_nmos w=40u  l=2u   ng=4 as=10.6p ad=7.6p  ps=62.12u pd=41.52u  ; gm 0.21 mS at 9 uA, weak inversion for headroom
XMinn         dropn inn   tail  vss sg13_lv_nmos w=40u  l=2u   ng=4 as=10.6p ad=7.6p  ps=62.12u pd=41.52u  ; matches XMinp
XMcascp       gatep vcasc dropp vss sg13_lv_nmos w=20u  l=0.5u ng=2 as=6.8p  ad=3.8p  ps=41.36u pd=20.76u  ; wide and short, low Vgs and small drain cap
XMcascn       gaten vcasc dropn vss sg13_lv_nmos w=20u  l=0.5u ng=2 as=6.8p  ad=3.8p  ps=41.36u pd=20.76u  ; matches XMcascp
XMshift       vcasc vcasc tail  vss sg13_lv_nmos w=0.5u l=2u   ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u   ; narrow, Vgs 0.2 V above the cascode at 2 uA
XMshiftsource vcasc cmfb  vdd   vdd sg13_lv_pmos w=1u   l=1u   ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; 2 uA, 0.4 of the CMFB diode in W/L
XMloadp       gatep cmfb  vdd   vdd sg13_lv_pmos w=10u  l=2u   ng=2 as=3.4p  ad=1.9p  ps=21.36u pd=10.76u  ; 10 uA, twice the CMFB diode, long for flicker
XMloadn       gaten cmfb  vdd   vdd sg13_lv_pmos w=10u  l=2u   ng=2 as=3.4p  ad=1.9p  ps=21.36u pd=10.76u  ; matches XMloadp
XMbleedp      gatep nbias vss   vss sg13_lv_nmos w=1u   l=2u   ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; 0.7 uA, a tenth of a unit
XMbleedn      gaten nbias vss   vss sg13_lv_nmos w=1u   l=2u   ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; matches XMbleedp

* The cascode gate rides on the tail, one XMshift Vgs above it, so the input
* pair keeps about 0.2 V of drain-source voltage across the input common mode.

* The loads' flicker noise reaches the input through gm_load/gm_in. At 1 um
* long it was a third of the filter's output noise power, so they are 2 um
* long, and so is their CMFB diode. Longer loads slow the CMFB node: at 4 um
* the common-mode margin fell to 42 deg at fast_hot. The shift source stays
* short: at 2u/2u the master's transients stopped with timestep too small.

* The bleeds pull both first-stage outputs down while the input pair is off
* (outputs and inputs at vss after power-up), so the output stage turns on
* and the common mode climbs to where the CMFB takes over.

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
XMoutp  outp gatep vdd vdd sg13_lv_pmos w=80u l=0.25u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  ; gm2 0.85 mS at 40 uA, 10 um fingers
XMoutn  outn gaten vdd vdd sg13_lv_pmos w=80u l=0.25u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  ; matches XMoutp
XMsinkp outp nbias vss vss sg13_lv_nmos w=36u l=2u    ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u  ; 40 uA, 3.6 units against DIBL at 0.6 V
XMsinkn outn nbias vss vss sg13_lv_nmos w=36u l=2u    ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u  ; matches XMsinkp

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
XRzp gatep zp   vss rppd     w=1u  l=10u  ; 2.6 kOhm, zero above the crossover, tracks the rppd bias
XRzn gaten zn   vss rppd     w=1u  l=10u  ; matches XRzp
XCcp zp    outp     cap_cmim w=42u l=42u  ; 2.65 pF, bottom plate on the output
XCcn zn    outn     cap_cmim w=42u l=42u  ; matches XCcp

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
XMcmtail     cmtail nbias vss    vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 10 uA, one unit
XMcmsense    cmfb   cms   cmtail vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; half the input pair gm at 5 uA, short for low gate cap
XMcmref      cmref  vcm   cmtail vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; matches XMcmsense
XMcmfbdiode  cmfb   cmfb  vdd    vdd sg13_lv_pmos w=5u  l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; 5 uA diode, gate of the loads, their L
XMcmrefdiode cmref  cmref vdd    vdd sg13_lv_pmos w=5u  l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; matches XMcmfbdiode

XRsensep outp cms  vss rhigh    w=0.5u l=135u  ; 400 kOhm, light load on the output
XRsensen outn cms  vss rhigh    w=0.5u l=135u  ; matches XRsensep
XCsensep cms  outp     cap_cmim w=18u  l=18u   ; 0.49 pF, 25 times the XMcmsense gate, no sense pole
XCsensen cms  outn     cap_cmim w=18u  l=18u   ; matches XCsensep

* The tail's output conductance closes a positive common-mode loop through the
* placement (outputs, inputs, tail, first stage). Keep the CMFB gain well above
* it, about 35 dB today, when resizing the CM pair or the tail.

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XMinvp     enb   en  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
XMinvn     enb   en  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum inverter
XMoffbias  nbias enb vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds every NMOS source off
XMoffcm    cmfb  en  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds the loads off
XMoffgatep gatep en  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds XMoutp off
XMoffgaten gaten en  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds XMoutn off
XMoffoutp  outp  enb vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; parks outp at vss
XMoffoutn  outn  enb vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; parks outn at vss

* The output routes are estimated in the schematic parents of the OTA, and the
* first-stage nodes carry about 0.2 pF of XMout gate, beside which their
* routes are small. The drawn two-port brings its own wiring.

.ends posy_ota
