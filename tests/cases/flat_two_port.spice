* ==============================================================================
* flat_two_port.spice  Flat two-port for the OTA output break
* ==============================================================================

* Written in the form of the extracted posy_wave_series: devices as X0, X1,
* ..., inner OTA nets as xota1_gatep. xota1 is drawn whole. xota2 has only
* its sense elements and the feedback resistors on its outputs, so nothing of
* it drives b2p or b2n.

.subckt posy_wave_series vdd vss a1p a1n b1p b1n b2p b2n vcm ibias1 ibias2 en

* xota1 output stage, two fingers a side
X0  b1p xota1_gatep vdd vdd sg13_lv_pmos w=10u l=0.25u
X1  vdd xota1_gatep b1p vdd sg13_lv_pmos w=10u l=0.25u
X2  b1n xota1_gaten vdd vdd sg13_lv_pmos w=10u l=0.25u
X3  vdd xota1_gaten b1n vdd sg13_lv_pmos w=10u l=0.25u

* xota1 sinks and off switches
X4  vss xota1_nbias b1p vss sg13_lv_nmos w=9u l=2u
X5  b1n xota1_nbias vss vss sg13_lv_nmos w=9u l=2u
X6  b1p xota1_enb   vss vss sg13_lv_nmos w=1u l=0.13u
X7  b1n xota1_enb   vss vss sg13_lv_nmos w=1u l=0.13u

* xota1 Miller branch
X8  xota1_gatep xota1_zp vss rppd w=1u l=10u
X9  xota1_zp    b1p      cap_cmim w=42u l=42u
X10 xota1_zn    b1n      cap_cmim w=42u l=42u

* xota1 sense, rhigh in two segments
X11 b1p       net_7_1   vss rhigh w=0.5u l=27u
X12 net_7_1   xota1_cms vss rhigh w=0.5u l=108u
X13 b1n       net_8_1   vss rhigh w=0.5u l=27u
X14 net_8_1   xota1_cms vss rhigh w=0.5u l=108u
X15 xota1_cms b1p       cap_cmim w=18u l=18u
X16 xota1_cms b1n       cap_cmim w=18u l=18u

* xota1 input stage
X17 xota1_gatep xota1_vcasc xota1_dropp vss sg13_lv_nmos w=10u l=0.5u

* two-port resistor, bank unit and a shorted dummy
X18 net_9_2 b1n   vss rhigh w=1u l=10.14u
X19 a1p     b1n   cap_cmim w=9.08u l=9.08u
X20 b1p     b1p   cap_cmim w=9.2u l=9.2u

* xota2 sense and feedback resistors
X21 b2p       xota2_cms vss rhigh w=0.5u l=135u
X22 b2n       xota2_cms vss rhigh w=0.5u l=135u
X23 xota2_cms b2p       cap_cmim w=18u l=18u
X24 xota2_cms b2n       cap_cmim w=18u l=18u
X25 a1n       b2p       vss rhigh w=1u l=10.14u

* wiring
Cw0 b1p xota1_gatep 5.4e-15
Cw1 b1p xota1_cms   3.2e-15
Cw2 b1p a1n         1.6e-14
Cw3 b1n b1p         1e-16
Cw4 b2p xota1_gatep 2e-16
Rfloat0 net_9_2 0 1e15

.ends posy_wave_series
