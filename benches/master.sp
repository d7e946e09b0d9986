posy_master integrator output at the strobe against code
* ==============================================================================
* master.sp  Tuning master with static trial codes
* ==============================================================================

.include $ROOT/cells/posy_master.spice

* The transients cap their step at 20 ns, which with the configuration's
* abstol of 100 pA keeps the rhigh model converging at clock edges at slow_cold.

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Windows of 18 cycles follow the search logic. The clock comes from its pin
* with 5 ns edges, and the logic's outputs follow once it passes the input
* bridge's upper threshold (0.7 of vdd), a 1 ns output bridge later.

.param period   = 1u
.param warmup   = 16
.param sequence = 1
.param edge     = 2n
.param pin_edge = 5n
.param lag      = {0.7*pin_edge + 1n}
.param windows  = 7
.param static0  = 0
.param static1  = 0
.param static2  = 0
.param static3  = 0
.param static4  = 0
.param first    = {(warmup + 2)*period}
.param stride   = {18*period}

.csparam supply       = {vdd}
.csparam period_s     = {period}
.csparam first_s      = {first}
.csparam stride_s     = {stride}

* ------------------------------------------------------------------------------
* Supplies, bias and common mode
* ------------------------------------------------------------------------------

Vdd        vdd         0  dc {vdd}
Vdd_master vdd_master  0  dc {vdd}
Vcm        vcm_src     0  dc {vdd/2}
Rcm        vcm_src     vcm  20k
Ccm        vcm         0    1p

* a PMOS mirror as in posy_bias, so an idle pin rises to vdd and stops
Iref       bias_gate   0  dc 10u
XMref      bias_gate   bias_gate  vdd  vdd  sg13_lv_pmos  w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; long L for a copy within a few %
XMout      ibias       bias_gate  vdd  vdd  sg13_lv_pmos  w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; equal to XMref

* ------------------------------------------------------------------------------
* Clock and search signals
* ------------------------------------------------------------------------------

Vclock     clock_src   0  dc 0 pulse(0 {vdd} 0 {pin_edge} {pin_edge} {period/2 - pin_edge} {period})
Venable    enable_src  0  dc 0 pulse(0 {vdd} {period + lag} {edge} {edge} {(warmup + 18*windows)*period - edge} {1000*period})
Vwarm      warm_src    0  dc 0 pulse(0 {vdd} {period + lag} {edge} {edge} {(warmup + 1)*period - edge} {1000*period})
Vreset     reset_src   warm_src dc 0 pulse(0 {vdd} {first + 17*period + lag} {edge} {edge} {period - edge} {stride})
Vchop      chop_src    0  dc 0 pulse(0 {vdd} {first + 8*period + lag} {edge} {edge} {9*period - edge} {stride})
Vstrobe    strobe_src  0  dc 0 pulse(0 {vdd} {first + 16*period + lag} {edge} {edge} {period - edge} {stride})

* trial codes 0, 31, 11, 12, 13, 14, 15, each set with the reset before its window
.param c1 = {first +  17*period + lag}
.param c2 = {first +  35*period + lag}
.param c3 = {first +  53*period + lag}
.param c4 = {first +  71*period + lag}
.param c5 = {first +  89*period + lag}
.param c6 = {first + 107*period + lag}
.param on = {sequence*vdd}
Vbit0      bit0_src    bit0_static  dc 0 pwl(0 0 {c1} 0 {c1+edge} {on} {c3} {on} {c3+edge} 0 {c4} 0 {c4+edge} {on} {c5} {on} {c5+edge} 0 {c6} 0 {c6+edge} {on})
Vbit1      bit1_src    bit1_static  dc 0 pwl(0 0 {c1} 0 {c1+edge} {on} {c3} {on} {c3+edge} 0 {c5} 0 {c5+edge} {on})
Vbit2      bit2_src    bit2_static  dc 0 pwl(0 0 {c1} 0 {c1+edge} {on} {c2} {on} {c2+edge} 0 {c3} 0 {c3+edge} {on})
Vbit3      bit3_src    bit3_static  dc 0 pwl(0 0 {c1} 0 {c1+edge} {on})
Vbit4      bit4_src    bit4_static  dc 0 pwl(0 0 {c1} 0 {c1+edge} {on} {c2} {on} {c2+edge} 0)

* a single window takes its code from these instead
Vstatic0   bit0_static 0  dc {static0*vdd}
Vstatic1   bit1_static 0  dc {static1*vdd}
Vstatic2   bit2_static 0  dc {static2*vdd}
Vstatic3   bit3_static 0  dc {static3*vdd}
Vstatic4   bit4_static 0  dc {static4*vdd}

* clk reaches the master from its pin, 100 ohm into the pad, as on the chip
Rclock     clock_src   clk  100
Cpad_clock clk         0    1p
Xenable    en      enable_src  vdd 0 sg13g2_buf_1
Xreset     reset   reset_src   vdd 0 sg13g2_buf_1
Xchop      chop    chop_src    vdd 0 sg13g2_buf_1
Xstrobe    strobe  strobe_src  vdd 0 sg13g2_buf_1
Xbit0      b0      bit0_src    vdd 0 sg13g2_buf_1
Xbit1      b1      bit1_src    vdd 0 sg13g2_buf_1
Xbit2      b2      bit2_src    vdd 0 sg13g2_buf_1
Xbit3      b3      bit3_src    vdd 0 sg13g2_buf_1
Xbit4      b4      bit4_src    vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Master and its loads
* ------------------------------------------------------------------------------

Xdut       vdd_master 0 vcm ibias clk en reset chop b0 b1 b2 b3 b4 intp intn posy_master
Xcompare   vdd 0 intp intn strobe decision posy_comparator
Xmux       vdd 0 intp 0 0 0 atest posy_mux
Cpad       atest 0 10p

* KLU: with the default sparse solver one transient stopped with timestep
* too small at vcm at ff, 1.2 V, 0 C with slow passives, and ran through with
* KLU. KLU breaks .noise, which this bench does not run.
.options klu

.control
* gmin and source stepping before the pseudo-transient, which stops with
* timestep too small at vcm at ff, 1.2 V, 0 C with slow passives. A reset
* restores the configured optran, so optran follows every reset.
optran 0 1 1 10n 5u 0
save v(intp) v(intn) v(strobe) v(decision) i(vdd_master)

let half_vdd        = supply/2
let vint            = vector(7)
let disagree        = 0
let missing         = 0
let supply_on       = 0
let supply_off      = 0
let sorted_codes    = vector(7)
let sorted_mv       = vector(7)
let low_code        = -1
let high_code       = -1
let low_mv          = 0
let high_mv         = 0
let middle_mv       = 0
let balance         = -1
let sensitivity     = 0
let run_code        = 0
let run_period      = period_s
let slow_mv         = 0
let fast_mv         = 0
let steps           = 0
let k               = 0

* ------------------------------------------------------------------------------
* Seven windows as a search would run them
* ------------------------------------------------------------------------------

tran 10n 149u 0 20n
let difference = v(intp) - v(intn)

let j = 0
while j lt 7
  let t_strobe = first_s + stride_s*j + 16*period_s
  let t_search = t_strobe - 0.5*period_s
  let t_decide = t_strobe + 0.5*period_s
  let sampled = -1e3
  meas tran sampled find difference when v(strobe)=$&half_vdd rise=1 td=$&t_search
  meas tran level find v(decision) at=$&t_decide
  if sampled lt -100
    let missing = missing + 1
  end
  let vint[j] = sampled*1000
  if (level gt half_vdd) ne (sampled gt 0)
    let disagree = disagree + 1
  end
  let j = j + 1
end

* supply with en high (code 13 window) and after en falls
let t_on  = first_s + 4*stride_s
let t_end = t_on + 16*period_s
meas tran current_on avg i(vdd_master) from=$&t_on to=$&t_end
meas tran current_off avg i(vdd_master) from=146u to=149u
let supply_on  = -current_on*1e6
let supply_off = -current_off*1e6

* ------------------------------------------------------------------------------
* Balance code
* ------------------------------------------------------------------------------
* The sequence brackets the balance at typical only. Elsewhere single windows
* halve the bracket until two neighbouring codes remain.

let sorted_codes[0] = 0
let sorted_codes[1] = 11
let sorted_codes[2] = 12
let sorted_codes[3] = 13
let sorted_codes[4] = 14
let sorted_codes[5] = 15
let sorted_codes[6] = 31
let sorted_mv[0] = vint[0]
let sorted_mv[1] = vint[2]
let sorted_mv[2] = vint[3]
let sorted_mv[3] = vint[4]
let sorted_mv[4] = vint[5]
let sorted_mv[5] = vint[6]
let sorted_mv[6] = vint[1]

let k = 0
while k lt 6
  if (sorted_mv[k] gt 0) and (sorted_mv[k + 1] le 0)
    let low_code  = sorted_codes[k]
    let high_code = sorted_codes[k + 1]
    let low_mv    = sorted_mv[k]
    let high_mv   = sorted_mv[k + 1]
  end
  let k = k + 1
end

let steps = 0
while (high_code - low_code gt 1) and (low_code ge 0) and (steps lt 6)
  let run_code   = floor((low_code + high_code)/2)
  let run_period = period_s
  let bits = run_code
  let static_0 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let static_1 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let static_2 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let static_3 = bits - 2*floor(bits/2)
  let static_4 = floor(bits/2)
  alterparam sequence = 0
  alterparam warmup = 4
  alterparam windows = 1
  alterparam period = $&run_period
  alterparam static0 = $&static_0
  alterparam static1 = $&static_1
  alterparam static2 = $&static_2
  alterparam static3 = $&static_3
  alterparam static4 = $&static_4
  reset
  optran 0 1 1 10n 5u 0
  let t_stop = 23*run_period
  tran 10n $&t_stop 0 20n
  let t_search = 21.5*run_period
  let difference = v(intp) - v(intn)
  let single = -1e3
  meas tran single find difference when v(strobe)=$&half_vdd rise=1 td=$&t_search
  if single lt -100
    let missing = missing + 1
  end
  let middle_mv = single*1000

  if middle_mv gt 0
    let low_code = run_code
    let low_mv   = middle_mv
  else
    let high_code = run_code
    let high_mv   = middle_mv
  end
  let steps = steps + 1
end

if low_code ge 0
  let balance = low_code + low_mv/(low_mv - high_mv)
end

* ------------------------------------------------------------------------------
* Sensitivity at code 0
* ------------------------------------------------------------------------------
* The clock period is scaled so that code 0 balances, then lengthened by 1 %,
* which adds 1 % to the resistor's charge against the same packets.

if balance lt 16
  let balance_pf = 3.25 + 0.1284*balance - 0.0642
else
  let balance_pf = 1.64*(3.25 + 0.1284*(balance - 16) - 0.0642)
end
let run_code   = 0
let run_period = period_s*(3.25 - 0.0642)/balance_pf
  let bits = run_code
  let static_0 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let static_1 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let static_2 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let static_3 = bits - 2*floor(bits/2)
  let static_4 = floor(bits/2)
  alterparam sequence = 0
  alterparam warmup = 4
  alterparam windows = 1
  alterparam period = $&run_period
  alterparam static0 = $&static_0
  alterparam static1 = $&static_1
  alterparam static2 = $&static_2
  alterparam static3 = $&static_3
  alterparam static4 = $&static_4
  reset
  optran 0 1 1 10n 5u 0
  let t_stop = 23*run_period
  tran 10n $&t_stop 0 20n
  let t_search = 21.5*run_period
  let difference = v(intp) - v(intn)
  let single = -1e3
  meas tran single find difference when v(strobe)=$&half_vdd rise=1 td=$&t_search
  if single lt -100
    let missing = missing + 1
  end
  let slow_mv = single*1000

let run_period = 1.01*run_period
  let bits = run_code
  let static_0 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let static_1 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let static_2 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let static_3 = bits - 2*floor(bits/2)
  let static_4 = floor(bits/2)
  alterparam sequence = 0
  alterparam warmup = 4
  alterparam windows = 1
  alterparam period = $&run_period
  alterparam static0 = $&static_0
  alterparam static1 = $&static_1
  alterparam static2 = $&static_2
  alterparam static3 = $&static_3
  alterparam static4 = $&static_4
  reset
  optran 0 1 1 10n 5u 0
  let t_stop = 23*run_period
  tran 10n $&t_stop 0 20n
  let t_search = 21.5*run_period
  let difference = v(intp) - v(intn)
  let single = -1e3
  meas tran single find difference when v(strobe)=$&half_vdd rise=1 td=$&t_search
  if single lt -100
    let missing = missing + 1
  end
  let fast_mv = single*1000

let sensitivity = fast_mv - slow_mv

let vint_code0_mv = vint[0]
let vint_code31_mv = vint[1]
let vint_code11_mv = vint[2]
let vint_code12_mv = vint[3]
let vint_code13_mv = vint[4]
let vint_code14_mv = vint[5]
let vint_code15_mv = vint[6]

echo "vint_code0_mv = $&vint_code0_mv"
echo "vint_code31_mv = $&vint_code31_mv"
echo "vint_code11_mv = $&vint_code11_mv"
echo "vint_code12_mv = $&vint_code12_mv"
echo "vint_code13_mv = $&vint_code13_mv"
echo "vint_code14_mv = $&vint_code14_mv"
echo "vint_code15_mv = $&vint_code15_mv"
echo "balance_code = $&balance"
echo "sensitivity_mv_per_pct = $&sensitivity"
echo "comparator_disagreements = $&disagree"
echo "missed_strobes = $&missing"
echo "supply_on_ua = $&supply_on"
echo "supply_off_ua = $&supply_off"
.endc

.end
