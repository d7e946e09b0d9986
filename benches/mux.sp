posy_mux on-resistance, bandwidth and isolation
* ==============================================================================
* mux.sp  Test mux into the pad load
* ==============================================================================

.param select1 = 0
.param select2 = 0
.param drive1  = 1
.param drive2  = 0

.csparam supply = {vdd}

* ------------------------------------------------------------------------------
* Supplies and selects
* ------------------------------------------------------------------------------

Vdd       vdd          0 dc {vdd}
Vselect1  select1_src  0 dc {select1*vdd}
Vselect2  select2_src  0 dc {select2*vdd}
Rselect1  select1_src  sel1  1k
Rselect2  select2_src  sel2  1k
Cpad_sel1 sel1         0     1p
Cpad_sel2 sel2         0     1p

* ------------------------------------------------------------------------------
* Observed nodes
* ------------------------------------------------------------------------------
* Each input comes from an OTA output, about 1 kOhm at the mux frequencies.

Vin1      in1_src  0 dc {vdd/2} ac {drive1}
Vin2      in2_src  0 dc {vdd/2} ac {drive2}
Rsource1  in1_src  in1  1k
Rsource2  in2_src  in2  1k
Cwire_in1 in1      0    20f  ; wiring estimate
Cwire_in2 in2      0    20f  ; wiring estimate

* ------------------------------------------------------------------------------
* Device and pad
* ------------------------------------------------------------------------------

Xdut      vdd 0 in1 in2 sel1 sel2 out posy_mux
Cpad      out  0  10p
Iload     out  0  dc 0

.control
save v(in1) v(in2) v(out) v(xdut.tap)

let ron_path1_kohm  = 0
let ron_path2_kohm  = 0
let ron_switch1_ohm = 0
let ron_switch2_ohm = 0
let bw1_mhz         = 0
let bw2_mhz         = 0
let isolation1_db   = 0
let isolation2_db   = 0
let crosstalk_db    = 0
let isolation11_db  = 0
let coupling11_db   = 0

* on-resistance across the signal range
* A dc sweep first runs a Newton iteration of its own, whatever optran says.
* Where that diverges (slow_cold, fast_hot), the pseudo-transient starts from
* the diverged voltages and stops with timestep too small, so the sweeps take
* gmin and source stepping, which start from zero. A reset restores the
* configured optran, so optran follows it.
alterparam select1 = 1
alterparam select2 = 0
reset
optran 0 1 1 10n 5u 0
alter iload dc = 10u
dc vin1 0.25 0.85 0.15
let ron_path1_kohm  = vecmax(v(in1) - v(out))/10u/1000
let ron_switch1_ohm = vecmax(v(in1) - v(xdut.tap))/10u

alterparam select1 = 0
alterparam select2 = 1
reset
optran 0 1 1 10n 5u 0
alter iload dc = 10u
dc vin2 0.25 0.85 0.15
let ron_path2_kohm  = vecmax(v(in2) - v(out))/10u/1000
let ron_switch2_ohm = vecmax(v(in2) - v(xdut.tap))/10u

* bandwidth to the pad, and the other input leaking in
alterparam select1 = 1
alterparam select2 = 0
alterparam drive1 = 1
alterparam drive2 = 0
reset
ac dec 50 1k 100meg
let gain = vdb(out) - vdb(out)[0]
meas ac bw1 when gain=-3 fall=1
let bw1_mhz = bw1/1e6

alterparam drive1 = 0
alterparam drive2 = 1
reset
ac dec 50 1k 100meg
meas ac crosstalk find vdb(out) at=1meg
let crosstalk_db = crosstalk

alterparam select1 = 0
alterparam select2 = 1
reset
ac dec 50 1k 100meg
let gain = vdb(out) - vdb(out)[0]
meas ac bw2 when gain=-3 fall=1
let bw2_mhz = bw2/1e6

* isolation with both paths off
alterparam select1 = 0
alterparam select2 = 0
alterparam drive1 = 1
alterparam drive2 = 0
reset
ac dec 50 1k 100meg
meas ac isolation1 find vdb(out) at=1meg
let isolation1_db = isolation1

alterparam drive1 = 0
alterparam drive2 = 1
reset
ac dec 50 1k 100meg
meas ac isolation2 find vdb(out) at=1meg
let isolation2_db = isolation2

* both selects high must turn both paths off
alterparam select1 = 1
alterparam select2 = 1
alterparam drive1 = 1
alterparam drive2 = 0
reset
ac dec 50 1k 100meg
meas ac isolation11 find vdb(out) at=1meg
meas ac coupling11 find vdb(in2) at=1k
let isolation11_db = isolation11
let coupling11_db = coupling11

echo "ron_path1_kohm = $&ron_path1_kohm"
echo "ron_path2_kohm = $&ron_path2_kohm"
echo "ron_switch1_ohm = $&ron_switch1_ohm"
echo "ron_switch2_ohm = $&ron_switch2_ohm"
echo "bw1_mhz = $&bw1_mhz"
echo "bw2_mhz = $&bw2_mhz"
echo "isolation1_db = $&isolation1_db"
echo "isolation2_db = $&isolation2_db"
echo "crosstalk_db = $&crosstalk_db"
echo "isolation11_db = $&isolation11_db"
echo "coupling11_db = $&coupling11_db"
.endc

.end
