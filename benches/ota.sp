* posy_ota loop-gain and start-up bench
* ==============================================================================
* ota.sp  Loop gains and start-up of posy_ota in its placement
* ==============================================================================

* ------------------------------------------------------------------------------
* Placement values
* ------------------------------------------------------------------------------
* R 240 kOhm, R_s 12 kOhm and C at code 31 (8.7 pF) on each side
.param rw    = 1u
.param rl    = 169.4u
.param rsl   = 8.47u
.param cside = 76.2u
.param ramp  = 10u

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
Vsupply vdd      0 {vdd}
Vbias   bias_vdd 0 {vdd}
Vground vss      0 0
Ven     en       0 {vdd}

* wave sources and next virtual ground
Vwavep  wavep    0 {vdd/2}
Vwaven  waven    0 {vdd/2}
Vnext   next     0 {vdd/2}

* bias, spare outputs to vss
XBIAS bias_vdd vss vcm bias_out ibias_spare ibias_spare ibias_spare ibias_spare
+ ibias_spare ibias_spare ibias_spare posy_bias
Vibias  bias_out ibias 0
Vspare  ibias_spare 0 0

* ------------------------------------------------------------------------------
* Loop-gain placement
* ------------------------------------------------------------------------------
* The loop is broken at both outputs, xp and xn on the OTA side, yp and yn on
* the network side.
XDUT vdd vss inp inn xp xn vcm ibias en posy_ota

Vprobep  yp  xp dc 0 ac 0
Vproben  yn  xn dc 0 ac 0
Iprobep  0   yp dc 0 ac 0
Iproben  0   yn dc 0 ac 0

* feedback
XRfbp    yp    inn   vss rhigh    w={rw}    l={rl}
XRfbn    yn    inp   vss rhigh    w={rw}    l={rl}
XCfbp    inn   yp        cap_cmim w={cside} l={cside}
XCfbn    inp   yn        cap_cmim w={cside} l={cside}

* wave inputs
XRinp    waven inn   vss rhigh    w={rw}    l={rl}
XRinn    wavep inp   vss rhigh    w={rw}    l={rl}
XRsinp   waven midn  vss rhigh    w={rw}    l={rsl}
XRsinn   wavep midp  vss rhigh    w={rw}    l={rsl}
XCinp    inn   midn      cap_cmim w={cside} l={cside}
XCinn    inp   midp      cap_cmim w={cside} l={cside}

* next stage and wiring
XRnextp  yp    next  vss rhigh    w={rw}    l={rl}
XRnextn  yn    next  vss rhigh    w={rw}    l={rl}
XRsnextp yp    nextp vss rhigh    w={rw}    l={rsl}
XRsnextn yn    nextn vss rhigh    w={rw}    l={rsl}
XCnextp  next  nextp     cap_cmim w={cside} l={cside}
XCnextn  next  nextn     cap_cmim w={cside} l={cside}
Cwire_yp yp    0 2p
Cwire_yn yn    0 2p

* The CMFB loop closes inside the cell through its sense resistors, so the
* common-mode loop is broken at the sense node instead. Cforce holds that node
* at the injected voltage above 1 Hz and leaves its DC level free, and it is
* shrunk to nothing for the other runs. Voltage injection alone is accurate
* there because the sense capacitors are 25 times the gate they drive.
Cforce   xdut.cms force 1e-18
Vforce   force    0   dc 0 ac 0

* ------------------------------------------------------------------------------
* Start-up placement
* ------------------------------------------------------------------------------
* Every input of this copy comes from its own outputs, as in the shunt
* two-port. The supply ramps with the OTA disabled, so its outputs sit at vss,
* and enable rises once the ramp is over with both input pairs off.
Vramp     up_vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Venable   up_en  0 dc {vdd} pwl(0 0 {2*ramp} 0 {2*ramp+100n} {vdd})

XUBIAS up_vdd vss up_vcm up_bias up_spare up_spare up_spare up_spare up_spare
+ up_spare up_spare posy_bias
Vupspare  up_spare 0 0

XSTART up_vdd vss up_inp up_inn up_outp up_outn up_vcm up_bias up_en posy_ota

XURfbp    up_outp up_inn   vss rhigh    w={rw}    l={rl}
XURfbn    up_outn up_inp   vss rhigh    w={rw}    l={rl}
XUCfbp    up_inn  up_outp      cap_cmim w={cside} l={cside}
XUCfbn    up_inp  up_outn      cap_cmim w={cside} l={cside}
XURinp    up_outp up_inn   vss rhigh    w={rw}    l={rl}
XURinn    up_outn up_inp   vss rhigh    w={rw}    l={rl}
XURsinp   up_outp up_midn  vss rhigh    w={rw}    l={rsl}
XURsinn   up_outn up_midp  vss rhigh    w={rw}    l={rsl}
XUCinp    up_inn  up_midn      cap_cmim w={cside} l={cside}
XUCinn    up_inp  up_midp      cap_cmim w={cside} l={cside}
XURnextp  up_outp up_inn   vss rhigh    w={rw}    l={rl}
XURnextn  up_outn up_inp   vss rhigh    w={rw}    l={rl}
XURsnextp up_outp up_nextp vss rhigh    w={rw}    l={rsl}
XURsnextn up_outn up_nextn vss rhigh    w={rw}    l={rsl}
XUCnextp  up_inn  up_nextp     cap_cmim w={cside} l={cside}
XUCnextn  up_inp  up_nextn     cap_cmim w={cside} l={cside}
Cwire_up  up_outp 0 2p
Cwire_un  up_outn 0 2p

.control
set noaskquit
save xp xn yp yn inp inn vcm xdut.cms vprobep#branch vproben#branch
+ vsupply#branch vibias#branch up_outp up_outn up_vcm

* operating point
op
set op_run = $curplot
let supply_ua = (-i(vsupply) + i(vibias))*1e6
let ibias_ua = i(vibias)*1e6
let output_cm_error_mv = 1000*((v(xp) + v(xn))/2 - v(vcm))
echo "supply_ua = $&supply_ua"
echo "ibias_ua = $&ibias_ua"
echo "output_cm_error_mv = $&output_cm_error_mv"

* full-swing wave levels
let wave_high = v(vcm) + 0.26
let wave_low = v(vcm) - 0.26
set wave_high = "$&wave_high"
set wave_low = "$&wave_low"

* differential loop, voltage then current injection
alter vprobep acmag = 1
alter vproben acmag = -1
ac dec 20 1 1g
set voltage_run = $curplot
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 1
alter iproben acmag = -1
ac dec 20 1 1g

let tv = -({$voltage_run}.v(xp) - {$voltage_run}.v(xn))/({$voltage_run}.v(yp) - {$voltage_run}.v(yn))
let io = -(i(vprobep) - i(vproben))
let ti = -io/(io + 2)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*ph(t)
let beta = -({$voltage_run}.v(inp) - {$voltage_run}.v(inn))/({$voltage_run}.v(yp) - {$voltage_run}.v(yn))
let adb = db(t/beta)
meas ac diff_gain find adb at=1
meas ac diff_ugb when adb=0 fall=last
meas ac diff_cross when tdb=0 fall=last
meas ac diff_phase find tph when tdb=0 fall=last

* A phase above zero at the crossing has wrapped past -180 deg.
let gain_db = diff_gain
let ugb_mhz = diff_ugb/1e6
let loop_ugb_mhz = diff_cross/1e6
let pm_diff_deg = 180 + diff_phase
if diff_phase > 0
  let pm_diff_deg = diff_phase - 180
end
echo "gain_db = $&gain_db"
echo "ugb_mhz = $&ugb_mhz"
echo "loop_ugb_mhz = $&loop_ugb_mhz"
echo "pm_diff_deg = $&pm_diff_deg"

* common-mode loop, forced at the sense node
* The positive loop through the tail stays closed, so this loop gain is
* negative at DC and its magnitude is the CMFB margin over that loop. With
* that loop's pole in the right half-plane, 180 deg plus the phase at the
* crossing is still the margin, the lag that would put the crossing on -1.
alter iprobep acmag = 0
alter iproben acmag = 0
alter cforce capacitance = 1
alter vforce acmag = 1

* Cforce is open at DC only in a Newton operating point. The configuration's
* pseudo-transient cannot charge 1 F in 5 us, so it held the sense node near
* 0 V, turned the sense pair off and left a loop gain of about -79 dB with no
* crossing. This run therefore starts from Newton iteration, checked against
* the first operating point, and the pseudo-transient is restored after it.
optran 1 1 1 10n 5u 0
op
let cm_op_shift_mv = 1000*abs(v(xdut.cms) - {$op_run}.v(xdut.cms))
let cm_op_supply_ua = (-i(vsupply) + i(vibias))*1e6
let cm_op_supply_shift = abs(cm_op_supply_ua - {$op_run}.supply_ua) / {$op_run}.supply_ua
set cm_op_ok = 1
if (cm_op_shift_mv gt 1) + (cm_op_supply_shift gt 0.01)
  set cm_op_ok = 0
  echo "common-mode loop not measured: Newton operating point differs from the first"
end
echo "cm_op_shift_mv = $&cm_op_shift_mv"
ac dec 20 1 1g
optran 0 0 0 10n 5u 0

let tc = -(v(xp) + v(xn))/2/v(xdut.cms)
let tcdb = db(tc)
let tcph = 180/pi*ph(tc)
meas ac cm_gain find tcdb at=1
meas ac cm_cross when tcdb=0 fall=last
meas ac cm_phase find tcph when tcdb=0 fall=last

let cm_loop_gain_db = cm_gain
let cm_ugb_mhz = cm_cross/1e6
let pm_cm_deg = 180 + cm_phase
if cm_phase > 0
  let pm_cm_deg = cm_phase - 180
end
if $cm_op_ok
  echo "cm_loop_gain_db = $&cm_loop_gain_db"
  echo "cm_ugb_mhz = $&cm_ugb_mhz"
  echo "pm_cm_deg = $&pm_cm_deg"
end

* gain at full swing, each output 0.26 V off vcm
alter vforce acmag = 0
alter cforce capacitance = 1e-18
alter vwavep dc = $wave_high
alter vwaven dc = $wave_low
op
let swing_high_v = v(xp)
let swing_low_v = v(xn)
echo "swing_high_v = $&swing_high_v"
echo "swing_low_v = $&swing_low_v"
alter vprobep acmag = 1
alter vproben acmag = -1
ac dec 10 1 10
set voltage_run = $curplot
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 1
alter iproben acmag = -1
ac dec 10 1 10

let tv = -({$voltage_run}.v(xp) - {$voltage_run}.v(xn))/({$voltage_run}.v(yp) - {$voltage_run}.v(yn))
let io = -(i(vprobep) - i(vproben))
let ti = -io/(io + 2)
let t = (tv*ti - 1)/(tv + ti + 2)
let beta = -({$voltage_run}.v(inp) - {$voltage_run}.v(inn))/({$voltage_run}.v(yp) - {$voltage_run}.v(yn))
let adb = db(t/beta)
meas ac swing_gain find adb at=1
let swing_gain_db = swing_gain
echo "swing_gain_db = $&swing_gain_db"

* start-up from outputs at vss
alter iprobep acmag = 0
alter iproben acmag = 0
tran 20n 60u
let last = length(v(up_outp)) - 1
let startup_cm_error_mv = 1000*((v(up_outp)[last] + v(up_outn)[last])/2 - v(up_vcm)[last])
echo "startup_cm_error_mv = $&startup_cm_error_mv"

* disabled
alter ven dc = 0
op
let disabled_ua = (-i(vsupply) + i(vibias))*1e6
let disabled_outp_mv = 1000*v(xp)
let disabled_outn_mv = 1000*v(xn)
echo "disabled_ua = $&disabled_ua"
echo "disabled_outp_mv = $&disabled_outp_mv"
echo "disabled_outn_mv = $&disabled_outn_mv"
.endc
.end
