posy_bank capacitance and switch time constant
* ==============================================================================
* bank.sp  Capacitance against code and switch Ron C
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vvdd     vdd   0      {vdd}
Vvcm     vcm   0      {vdd/2}
Voffset  drive vcm    dc 0 ac 1

* ------------------------------------------------------------------------------
* Banks at codes 0, 1, 13, 15, 16, 30, 31
* ------------------------------------------------------------------------------
* Each vg is held at vcm by its own source, whose current gives the bank's
* admittance.

Vvg0     vg0   vcm    0
Vvg1     vg1   vcm    0
Vvg13    vg13  vcm    0
Vvg15    vg15  vcm    0
Vvg16    vg16  vcm    0
Vvg30    vg30  vcm    0
Vvg31    vg31  vcm    0

*                         b0   b1   b2   b3   b4   b0_n b1_n b2_n b3_n b4_n
Xcode0   vdd 0 drive vg0  0    0    0    0    0    vdd  vdd  vdd  vdd  vdd  posy_bank
Xcode1   vdd 0 drive vg1  vdd  0    0    0    0    0    vdd  vdd  vdd  vdd  posy_bank
Xcode13  vdd 0 drive vg13 vdd  0    vdd  vdd  0    0    vdd  0    0    vdd  posy_bank
Xcode15  vdd 0 drive vg15 vdd  vdd  vdd  vdd  0    0    0    0    0    vdd  posy_bank
Xcode16  vdd 0 drive vg16 0    0    0    0    vdd  vdd  vdd  vdd  vdd  0    posy_bank
Xcode30  vdd 0 drive vg30 0    vdd  vdd  vdd  vdd  vdd  0    0    0    0    posy_bank
Xcode31  vdd 0 drive vg31 vdd  vdd  vdd  vdd  vdd  0    0    0    0    0    posy_bank

.control
set noaskquit

* ------------------------------------------------------------------------------
* Plates and leakage with drive away from vg
* ------------------------------------------------------------------------------
* Every free plate must sit on drive or on vg. A plate left between them is
* floating or fighting. A current into vg that follows drive is a leaking
* switch, while the gate current of the selected switches does not follow it.

dc voffset -0.26 0.26 0.52
let plate_error = 0
let leak = 0
let gate_current = 0
foreach code 0 1 13 15 16 30 31
  foreach plate lower0 lower1 lower2 lower3 upper upper0 upper1 upper2 upper3
    let on_drive = abs(v(xcode{$code}.{$plate}) - v(drive))
    let on_vg    = abs(v(xcode{$code}.{$plate}) - v(vg{$code}))
    let error    = vecmax((on_drive + on_vg - abs(on_drive - on_vg)) / 2)
    if error gt plate_error
      let plate_error = error
    end
  end
  let current = i(vvg{$code})
  let conducted = abs(current[1] - current[0]) / 2
  if conducted gt leak
    let leak = conducted
  end
  let mean = abs(current[1] + current[0]) / 2
  if mean gt gate_current
    let gate_current = mean
  end
end

let plate_error_mv  = plate_error * 1e3
let leak_na         = leak * 1e9
let gate_current_na = gate_current * 1e9
echo "plate_error_mv = $&plate_error_mv"
echo "leak_na = $&leak_na"
echo "gate_current_na = $&gate_current_na"

* ------------------------------------------------------------------------------
* Capacitance at 10 kHz
* ------------------------------------------------------------------------------

ac lin 1 10k 10k
let omega = 2 * pi * 1e4
foreach code 0 1 13 15 16 30 31
  let capacitance = abs(imag(i(vvg{$code}))) / omega * 1e12
  let c{$code}_pf = capacitance
  echo "c{$code}_pf = $&capacitance"
end

let step_0_1_pct   = (c1_pf / c0_pf - 1) * 100
let step_15_16_pct = (c16_pf / c15_pf - 1) * 100
let step_30_31_pct = (c31_pf / c30_pf - 1) * 100
let segment_ratio  = c16_pf / c0_pf
let range          = c31_pf / c0_pf
echo "step_0_1_pct = $&step_0_1_pct"
echo "step_15_16_pct = $&step_15_16_pct"
echo "step_30_31_pct = $&step_30_31_pct"
echo "segment_ratio = $&segment_ratio"
echo "range = $&range"

* ------------------------------------------------------------------------------
* Switch Ron C at code 31
* ------------------------------------------------------------------------------
* A plate's voltage to vg over its voltage to drive is omega Ron C. For an
* upper unit it includes the segment switch, so each upper figure is the
* whole path to vg.

ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let ronc = 0
foreach plate lower0 lower1 lower2 lower3 upper upper0 upper1 upper2 upper3
  let across_switch = abs(v(xcode31.{$plate}) - v(vg31))
  let across_cap    = abs(v(drive) - v(xcode31.{$plate}))
  let time_constant = across_switch / across_cap / omega
  if time_constant gt ronc
    let ronc = time_constant
  end
end
let ronc_ns = ronc * 1e9
echo "ronc_ns = $&ronc_ns"

.endc

.end
