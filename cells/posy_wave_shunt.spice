* ==============================================================================
* posy_wave_shunt.spice  Shunt-C wave two-port, two OTAs
* ==============================================================================

.subckt posy_wave_shunt vdd vss a1p a1n a2p a2n b1p b1n b2p b2n vcm ibias1 ibias2 en
+ b0 b1 b2 b3 b4 b0_n b1_n b2_n b3_n b4_n

* Each OTA is a lossy integrator, R from one wave and C from the other into
* its summing node, R in parallel with C as feedback. The OTA inverts, so
* every resistive input comes from the opposite side of its wave. The
* capacitive inputs come from the same side (a2p feeds sum2n, whose output
* is b2p), which negates s tau.

* R_s in series with each capacitive input damps the loop of gain -1 that
* neighbouring series and shunt two-ports close above the band. It is never
* placed in a feedback bank.

* ------------------------------------------------------------------------------
* B2 = (A1 - s tau A2) / (1 + s tau)
* ------------------------------------------------------------------------------

XOTA2  vdd vss sum2p sum2n b2p b2n vcm ibias2 en posy_ota  ; drives two banks, 2 x 11 units and 1 pF

* summing node sum2p, output b2n

* feedback
XRfeedback2p     b2n            sum2p          vss rhigh    w=1u l=111.52u  ; R_C 165 kOhm, drawn as 11 units of 15 kOhm
Xfeedback2p      vdd vss b2n    sum2p  b0 b1 b2 b3 b4 b0_n b1_n b2_n b3_n b4_n posy_bank  ; C 5.2 pF at code 13, tau 0.86 us

* resistive input from a1p
XRinput2p        a1p            sum2p          vss rhigh    w=1u l=111.52u  ; R_C 165 kOhm, drawn as 11 units of 15 kOhm

* capacitive input from a2n
XRdamp2p         a2n            damp2p         vss rhigh    w=1u l=5.47u   ; R_s 8.25 kOhm, R / 20 at the unit's width
Xinput2p         vdd vss damp2p sum2p  b0 b1 b2 b3 b4 b0_n b1_n b2_n b3_n b4_n posy_bank  ; equal to the feedback bank

* summing node sum2n, output b2p

* feedback
XRfeedback2n     b2p            sum2n          vss rhigh    w=1u l=111.52u  ; R_C 165 kOhm, drawn as 11 units of 15 kOhm
Xfeedback2n      vdd vss b2p    sum2n  b0 b1 b2 b3 b4 b0_n b1_n b2_n b3_n b4_n posy_bank  ; C 5.2 pF at code 13, tau 0.86 us

* resistive input from a1n
XRinput2n        a1n            sum2n          vss rhigh    w=1u l=111.52u  ; R_C 165 kOhm, drawn as 11 units of 15 kOhm

* capacitive input from a2p
XRdamp2n         a2p            damp2n         vss rhigh    w=1u l=5.47u   ; R_s 8.25 kOhm, R / 20 at the unit's width
Xinput2n         vdd vss damp2n sum2n  b0 b1 b2 b3 b4 b0_n b1_n b2_n b3_n b4_n posy_bank  ; equal to the feedback bank

* wiring estimates
Cwire_sum2p sum2p vss 0.5p  ; summing node, two banks and two resistors
Cwire_sum2n sum2n vss 0.5p  ; summing node, two banks and two resistors
Cwire_b2p   b2p   vss 1.02p ; output route to the next two-port, 20 fF of it inside the OTA
Cwire_b2n   b2n   vss 1.02p ; output route to the next two-port, 20 fF of it inside the OTA

* ------------------------------------------------------------------------------
* B1 = (-s tau A1 + A2) / (1 + s tau)
* ------------------------------------------------------------------------------

XOTA1  vdd vss sum1p sum1n b1p b1n vcm ibias1 en posy_ota  ; drives two banks, 2 x 11 units and 1 pF

* summing node sum1p, output b1n

* feedback
XRfeedback1p     b1n            sum1p          vss rhigh    w=1u l=111.52u  ; R_C 165 kOhm, drawn as 11 units of 15 kOhm
Xfeedback1p      vdd vss b1n    sum1p  b0 b1 b2 b3 b4 b0_n b1_n b2_n b3_n b4_n posy_bank  ; C 5.2 pF at code 13, tau 0.86 us

* resistive input from a2p
XRinput1p        a2p            sum1p          vss rhigh    w=1u l=111.52u  ; R_C 165 kOhm, drawn as 11 units of 15 kOhm

* capacitive input from a1n
XRdamp1p         a1n            damp1p         vss rhigh    w=1u l=5.47u   ; R_s 8.25 kOhm, R / 20 at the unit's width
Xinput1p         vdd vss damp1p sum1p  b0 b1 b2 b3 b4 b0_n b1_n b2_n b3_n b4_n posy_bank  ; equal to the feedback bank

* summing node sum1n, output b1p

* feedback
XRfeedback1n     b1p            sum1n          vss rhigh    w=1u l=111.52u  ; R_C 165 kOhm, drawn as 11 units of 15 kOhm
Xfeedback1n      vdd vss b1p    sum1n  b0 b1 b2 b3 b4 b0_n b1_n b2_n b3_n b4_n posy_bank  ; C 5.2 pF at code 13, tau 0.86 us

* resistive input from a2n
XRinput1n        a2n            sum1n          vss rhigh    w=1u l=111.52u  ; R_C 165 kOhm, drawn as 11 units of 15 kOhm

* capacitive input from a1p
XRdamp1n         a1p            damp1n         vss rhigh    w=1u l=5.47u   ; R_s 8.25 kOhm, R / 20 at the unit's width
Xinput1n         vdd vss damp1n sum1n  b0 b1 b2 b3 b4 b0_n b1_n b2_n b3_n b4_n posy_bank  ; equal to the feedback bank

* wiring estimates
Cwire_sum1p sum1p vss 0.5p  ; summing node, two banks and two resistors
Cwire_sum1n sum1n vss 0.5p  ; summing node, two banks and two resistors
Cwire_b1p   b1p   vss 1.02p ; output route to the next two-port, 20 fF of it inside the OTA
Cwire_b1n   b1n   vss 1.02p ; output route to the next two-port, 20 fF of it inside the OTA

.ends posy_wave_shunt
