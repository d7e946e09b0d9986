* ==============================================================================
* posy_master.spice  Tuning master, R_m against a switched bank
* ==============================================================================

.subckt posy_master vdd vss vcm ibias clk en reset chop b0 b1 b2 b3 b4 intp intn

* R_m is twelve 15 kOhm units and one trim segment of 161 + 1478 ohm/um times
* trim_length, in the filter's own unit geometry. The trim is set at typical
* from the whole filter with the extracted two-port in L1 and L3, which puts
* 116.7 kHz at code 12.29, so that the master balances half a code above it
* (12.83), as it did on the schematic (13.52 and 14.06 with 8.12 um).
.param trim_length = 12.64u

* ------------------------------------------------------------------------------
* Phase generator
* ------------------------------------------------------------------------------
* phase1 charges the banks while clk is high and phase2 dumps them while clk is
* low. The dump of the cycle in which reset falls is therefore the first one
* integrated, and the sixteenth lands before the strobe edge 16 cycles later.
* With en low phase1 stays on, so that no bank plate floats while the master
* is idle; a floating plate leaves the filter's operating point unsolvable.
* With reset high phase1 stays on too: a dump into the shorted integrator is
* lost anyway, and it would hang the whole bank on the OTA output at unity
* feedback (56.7 deg at code 31, tt).

Xenable_b       en_b          en                       vdd vss sg13g2_inv_1
Xclock_b        clk_b         clk                      vdd vss sg13g2_inv_1
Xgate1          gate1_b       clk        en_b   reset_on  vdd vss sg13g2_nor3_1
Xgate2          gate2_b       clk_b      en     reset_b   vdd vss sg13g2_nand3_1

* break before make
Xphase1_raw     phase1_raw    gate1_b    phase2_late   vdd vss sg13g2_nor2_1
Xphase2_raw     phase2_raw    gate2_b    phase1_late   vdd vss sg13g2_nor2_1
Xphase1_late    phase1_late   phase1                   vdd vss sg13g2_dlygate4sd1_1
Xphase2_late    phase2_late   phase2                   vdd vss sg13g2_dlygate4sd1_1

* switch drivers
Xphase1_drive   phase1        phase1_raw               vdd vss sg13g2_buf_4
Xphase1_drive_b phase1_b      phase1_raw               vdd vss sg13g2_inv_4
Xphase2_drive   phase2        phase2_raw               vdd vss sg13g2_buf_4
Xphase2_drive_b phase2_b      phase2_raw               vdd vss sg13g2_inv_4

* chopper states, also break before make
Xchop_b         chop_b        chop                     vdd vss sg13g2_inv_1
Xstraight_raw   straight_raw  chop       crossed_late  vdd vss sg13g2_nor2_1
Xcrossed_raw    crossed_raw   chop_b     straight_late vdd vss sg13g2_nor2_1
Xstraight_late  straight_late straight                 vdd vss sg13g2_dlygate4sd1_1
Xcrossed_late   crossed_late  crossed                  vdd vss sg13g2_dlygate4sd1_1
Xstraight_drive straight      straight_raw             vdd vss sg13g2_buf_2
Xstraight_b     straight_b    straight_raw             vdd vss sg13g2_inv_2
Xcrossed_drive  crossed       crossed_raw              vdd vss sg13g2_buf_2
Xcrossed_b      crossed_b     crossed_raw              vdd vss sg13g2_inv_2

* reset and bit 4
Xreset_drive    reset_on      reset                    vdd vss sg13g2_buf_1
Xreset_b        reset_b       reset                    vdd vss sg13g2_inv_1
Xbit4_b         b4_b          b4                       vdd vss sg13g2_inv_1

* code complements for the two banks, one inverter a bit
Xbit0_b         b0_b          b0                       vdd vss sg13g2_inv_1
Xbit1_b         b1_b          b1                       vdd vss sg13g2_inv_1
Xbit2_b         b2_b          b2                       vdd vss sg13g2_inv_1
Xbit3_b         b3_b          b3                       vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* Reference ladder
* ------------------------------------------------------------------------------
* Eight equal segments put refp and refn at 5/8 and 3/8 of vdd (0.3 V apart at
* 1.2 V). R_m and the banks take their charge from the same taps, so the
* balance holds a ratio of rhigh to rhigh and of cap_cmim to cap_cmim. The
* bank's charging current through the taps' own 9 kOhm adds a fixed 5 % to the
* resistor's charge at balance, which the trim takes up.

XMheader            ladder_top en_b      vdd        vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 0.2 kOhm against 40 kOhm of ladder

XRladder1     ladder_top  upper1      vss  rhigh  w=2u  l=7.1u             ; 5 kOhm segment, 30 uA from 1.2 V
XRladder2     upper1      upper2      vss  rhigh  w=2u  l=7.1u             ; 5 kOhm segment
XRladder3     upper2      refp        vss  rhigh  w=2u  l=7.1u             ; 5 kOhm segment
XRladder4     refp        refm        vss  rhigh  w=2u  l=7.1u             ; 5 kOhm segment
XRladder5     refm        refn        vss  rhigh  w=2u  l=7.1u             ; 5 kOhm segment
XRladder6     refn        lower2      vss  rhigh  w=2u  l=7.1u             ; 5 kOhm segment
XRladder7     lower2      lower1      vss  rhigh  w=2u  l=7.1u             ; 5 kOhm segment
XRladder8     lower1      vss         vss  rhigh  w=2u  l=7.1u             ; 5 kOhm segment

* ------------------------------------------------------------------------------
* R_m
* ------------------------------------------------------------------------------
* refn feeds the side whose output is intp, so that the resistor's charge
* raises intp - intn.

XRm_p1        refn        rm_p1       vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_p2        rm_p1       rm_p2       vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_p3        rm_p2       rm_p3       vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_p4        rm_p3       rm_p4       vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_p5        rm_p4       rm_p5       vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_p6        rm_p5       rm_p6       vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_p7        rm_p6       rm_p7       vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_p8        rm_p7       rm_p8       vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_p9        rm_p8       rm_p9       vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_p10       rm_p9       rm_p10      vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_p11       rm_p10      rm_p11      vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_p12       rm_p11      rm_p12      vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_p_trim    rm_p12      sum_p       vss  rhigh  w=1u  l={trim_length}    ; trim segment, same width as the unit

XRm_n1        refp        rm_n1       vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_n2        rm_n1       rm_n2       vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_n3        rm_n2       rm_n3       vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_n4        rm_n3       rm_n4       vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_n5        rm_n4       rm_n5       vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_n6        rm_n5       rm_n6       vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_n7        rm_n6       rm_n7       vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_n8        rm_n7       rm_n8       vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_n9        rm_n8       rm_n9       vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_n10       rm_n9       rm_n10      vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_n11       rm_n10      rm_n11      vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_n12       rm_n11      rm_n12      vss  rhigh  w=1u  l=10.04u           ; 15 kOhm unit of the filter
XRm_n_trim    rm_n12      sum_n       vss  rhigh  w=1u  l={trim_length}    ; trim segment, same width as the unit

* ------------------------------------------------------------------------------
* Switched banks
* ------------------------------------------------------------------------------
* phase1: drive_p at refn, drive_n at refp, both plates at refm.
* phase2: both drives at refm, each plate on its summing node.

Xbank_p   vdd vss drive_p plate_p b0 b1 b2 b3 b4 b0_b b1_b b2_b b3_b b4_b posy_bank
Xbank_n   vdd vss drive_n plate_n b0 b1 b2 b3 b4 b0_b b1_b b2_b b3_b b4_b posy_bank

XMcharge_drive_p_n  drive_p   phase1     refn       vss  sg13_lv_nmos  w=8u    l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 3 kOhm at slow_cold, settles 9 pF in the half period
XMcharge_drive_p_p  drive_p   phase1_b   refn       vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; twice the NMOS for weaker holes
XMdump_drive_p_n    drive_p   phase2     refm       vss  sg13_lv_nmos  w=8u    l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; as the charge switch
XMdump_drive_p_p    drive_p   phase2_b   refm       vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; as the charge switch
XMcharge_plate_p_n  plate_p   phase1     refm       vss  sg13_lv_nmos  w=8u    l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; as the charge switch
XMcharge_plate_p_p  plate_p   phase1_b   refm       vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; as the charge switch
XMdump_plate_p_n    plate_p   phase2     sum_p      vss  sg13_lv_nmos  w=8u    l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; as the charge switch, injection is common mode
XMdump_plate_p_p    plate_p   phase2_b   sum_p      vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; as the charge switch, injection is common mode

XMcharge_drive_n_n  drive_n   phase1     refp       vss  sg13_lv_nmos  w=8u    l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; mirror of the p side
XMcharge_drive_n_p  drive_n   phase1_b   refp       vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; mirror of the p side
XMdump_drive_n_n    drive_n   phase2     refm       vss  sg13_lv_nmos  w=8u    l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; mirror of the p side
XMdump_drive_n_p    drive_n   phase2_b   refm       vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; mirror of the p side
XMcharge_plate_n_n  plate_n   phase1     refm       vss  sg13_lv_nmos  w=8u    l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; mirror of the p side
XMcharge_plate_n_p  plate_n   phase1_b   refm       vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; mirror of the p side
XMdump_plate_n_n    plate_n   phase2     sum_n      vss  sg13_lv_nmos  w=8u    l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; mirror of the p side
XMdump_plate_n_p    plate_n   phase2_b   sum_n      vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; mirror of the p side

* ------------------------------------------------------------------------------
* Half-unit subtraction
* ------------------------------------------------------------------------------
* Each plate also carries a half unit whose bottom plate hangs on the other
* side's drive, so it moves the opposite way and removes Cu/2 from the bank,
* and (m - 1) Cu/2 more with b4. Decisions then fall at mid-step and the
* search rounds to the nearest code.

XChalf_p      plate_p   drive_n   cap_cmim  w=6.49u  l=6.49u    ; Cu/2 = 64 fF with its edge
XChalf_n      plate_n   drive_p   cap_cmim  w=6.49u  l=6.49u    ; Cu/2 = 64 fF with its edge

XChalf4_p     half4_p   drive_n   cap_cmim  w=5.18u  l=5.18u    ; (m - 1) Cu/2 = 41 fF with its edge
XMselect_half4_p    plate_p   b4         half4_p    vss  sg13_lv_nmos  w=1u    l=0.3u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 41 fF needs little, as the bank switches
XMpark_half4_p_n    half4_p   b4_b       drive_n    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; parks the plate, junction charge only
XMpark_half4_p_p    half4_p   b4         drive_n    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; parks the plate, junction charge only

XChalf4_n     half4_n   drive_p   cap_cmim  w=5.18u  l=5.18u    ; (m - 1) Cu/2 = 41 fF with its edge
XMselect_half4_n    plate_n   b4         half4_n    vss  sg13_lv_nmos  w=1u    l=0.3u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 41 fF needs little, as the bank switches
XMpark_half4_n_n    half4_n   b4_b       drive_p    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; parks the plate, junction charge only
XMpark_half4_n_p    half4_n   b4         drive_p    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; parks the plate, junction charge only

* ------------------------------------------------------------------------------
* Boundary correction at trial 16
* ------------------------------------------------------------------------------
* The bank's step from 15 to 16 is 25 (m - 1) C0 pieces less 15 Cu, 156.6 fF
* from the drawn plates with their edges (1.5 fF/um2, 0.04 fF/um), against
* m Cu = 210.6 fF, so the half units alone put the first decision 0.17 of
* that step low. While the trial code is exactly 16, each plate takes
* (m Cu - (C(16) - C(15)))/2 = 27.0 fF more in the bank's own sense (bottom
* plate on its own drive), which moves that decision to mid-step. No other
* trial code has b4 high and b3 to b0 low, so every other decision stays.

Xlow_zero       low_zero      b0         b1     b2    b3  vdd vss sg13g2_nor4_1
Xtrial16        trial16       b4         low_zero         vdd vss sg13g2_and2_1
Xtrial16_b      trial16_b     trial16                     vdd vss sg13g2_inv_1

XCboundary_p  boundary_p drive_p   cap_cmim  w=4.19u  l=4.19u    ; 27.0 fF with its edge, 0.210 Cu
XMselect_boundary_p plate_p    trial16    boundary_p vss  sg13_lv_nmos  w=1u    l=0.3u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as the half4 select
XMpark_boundary_p_n boundary_p trial16_b  drive_p    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; parks the plate, junction charge only
XMpark_boundary_p_p boundary_p trial16    drive_p    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; parks the plate, junction charge only

XCboundary_n  boundary_n drive_n   cap_cmim  w=4.19u  l=4.19u    ; 27.0 fF with its edge, 0.210 Cu
XMselect_boundary_n plate_n    trial16    boundary_n vss  sg13_lv_nmos  w=1u    l=0.3u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as the half4 select
XMpark_boundary_n_n boundary_n trial16_b  drive_n    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; parks the plate, junction charge only
XMpark_boundary_n_p boundary_n trial16    drive_n    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; parks the plate, junction charge only

* ------------------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------------------

XCint_p       sum_p     intp      cap_cmim  w=44.67u l=44.67u   ; 3 pF, 50 mV per 1 % at code 0 and slow_cold
XCint_n       sum_n     intn      cap_cmim  w=44.67u l=44.67u   ; 3 pF, bottom plate on the output

XMreset_p_n         sum_p     reset_on   intp       vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; clears 3 pF in a few ns
XMreset_p_p         sum_p     reset_b    intp       vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; clears 3 pF in a few ns
XMreset_n_n         sum_n     reset_on   intn       vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; clears 3 pF in a few ns
XMreset_n_p         sum_n     reset_b    intn       vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; clears 3 pF in a few ns

Xota  vdd vss ota_inp ota_inn ota_outp ota_outn vcm ibias en posy_ota

* ------------------------------------------------------------------------------
* Chopper
* ------------------------------------------------------------------------------
* straight: sum_p to inn and outp to intp. crossed: sum_p to inp and outn to
* intp. Both keep the feedback negative, while the offset changes sign.

XMstraight_sum_p_n  sum_p     straight   ota_inn    vss  sg13_lv_nmos  w=4u    l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; drives only the OTA gates, 2 ns with them
XMstraight_sum_p_p  sum_p     straight_b ota_inn    vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; drives only the OTA gates, 2 ns with them
XMstraight_sum_n_n  sum_n     straight   ota_inp    vss  sg13_lv_nmos  w=4u    l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; drives only the OTA gates, 2 ns with them
XMstraight_sum_n_p  sum_n     straight_b ota_inp    vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; drives only the OTA gates, 2 ns with them
XMcrossed_sum_p_n   sum_p     crossed    ota_inp    vss  sg13_lv_nmos  w=4u    l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; drives only the OTA gates, 2 ns with them
XMcrossed_sum_p_p   sum_p     crossed_b  ota_inp    vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; drives only the OTA gates, 2 ns with them
XMcrossed_sum_n_n   sum_n     crossed    ota_inn    vss  sg13_lv_nmos  w=4u    l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; drives only the OTA gates, 2 ns with them
XMcrossed_sum_n_p   sum_n     crossed_b  ota_inn    vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; drives only the OTA gates, 2 ns with them

XMstraight_out_p_n  ota_outp  straight   intp       vss  sg13_lv_nmos  w=8u    l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; in the loop, pole above 20 MHz with the load
XMstraight_out_p_p  ota_outp  straight_b intp       vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; in the loop, pole above 20 MHz with the load
XMstraight_out_n_n  ota_outn  straight   intn       vss  sg13_lv_nmos  w=8u    l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; in the loop, pole above 20 MHz with the load
XMstraight_out_n_p  ota_outn  straight_b intn       vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; in the loop, pole above 20 MHz with the load
XMcrossed_out_p_n   ota_outn  crossed    intp       vss  sg13_lv_nmos  w=8u    l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; in the loop, pole above 20 MHz with the load
XMcrossed_out_p_p   ota_outn  crossed_b  intp       vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; in the loop, pole above 20 MHz with the load
XMcrossed_out_n_n   ota_outp  crossed    intn       vss  sg13_lv_nmos  w=8u    l=0.13u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; in the loop, pole above 20 MHz with the load
XMcrossed_out_n_p   ota_outp  crossed_b  intn       vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; in the loop, pole above 20 MHz with the load

* ------------------------------------------------------------------------------
* Wiring estimates
* ------------------------------------------------------------------------------

Cwire_sum_p    sum_p       vss  10f   ; summing node, short
Cwire_sum_n    sum_n       vss  10f   ; summing node, short
Cwire_plate_p  plate_p     vss  20f   ; bank plate route
Cwire_plate_n  plate_n     vss  20f   ; bank plate route
Cwire_drive_p  drive_p     vss  20f   ; bank drive route
Cwire_drive_n  drive_n     vss  20f   ; bank drive route
Cwire_intp     intp        vss  30f   ; to the comparator and the test mux
Cwire_intn     intn        vss  30f   ; to the comparator
Cwire_ota_outp ota_outp    vss  20f   ; OTA output route to the chopper
Cwire_ota_outn ota_outn    vss  20f   ; OTA output route to the chopper
Cwire_top      ladder_top  vss  5f    ; ladder route
Cwire_upper1   upper1      vss  5f    ; ladder route
Cwire_upper2   upper2      vss  5f    ; ladder route
Cwire_lower2   lower2      vss  5f    ; ladder route
Cwire_lower1   lower1      vss  5f    ; ladder route
Cwire_refp     refp        vss  20f   ; tap route to the switches
Cwire_refm     refm        vss  20f   ; tap route to the switches
Cwire_refn     refn        vss  20f   ; tap route to the switches

.ends posy_master
