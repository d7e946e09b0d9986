posy_comparator decisions, delay and offset
* ==============================================================================
* comparator.sp  StrongARM comparator decisions, delay and offset
* ==============================================================================

.param period    = 200n
.param cmfrac    = 0.5
.param ramp      = 0
.param ramp_low  = -12m
.param ramp_step = 0.25m

.csparam supply      = {vdd}
.csparam period_s    = {period}
.csparam ramp_low_v  = {ramp_low}
.csparam ramp_step_v = {ramp_step}

* ------------------------------------------------------------------------------
* Supplies and strobe
* ------------------------------------------------------------------------------

Vdd      vdd     0 dc {vdd}
Vstrobe  strobe_src 0 dc 0 pulse(0 {vdd} {period/2} 2n 2n {0.4*period-2n} {period})
Xstrobe  strobe  strobe_src vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* The difference changes at every multiple of the period, while the strobe is
* low. It alternates +1 mV and -1 mV, or climbs in steps when ramp is set.

Vcm      common  0 dc {cmfrac*vdd}
Bdiff    half    common v = '0.5*(ramp > 0.5 ? ramp_low + ramp_step*floor(time/period) : 1m*(1 - 2*(floor(time/period) - 2*floor(time/(2*period)))))'
Bmirror  mirror  common v = 'v(common) - v(half)'
Rsource_p half   inp    2k
Rsource_n mirror inn    2k
Cwire_inp inp    0      20f  ; wiring estimate
Cwire_inn inn    0      20f  ; wiring estimate

* ------------------------------------------------------------------------------
* Device and load
* ------------------------------------------------------------------------------

Xdut     vdd 0 inp inn strobe out posy_comparator
Xload    load    out    vdd 0 sg13g2_inv_1

.control
save v(strobe) v(out) v(inp) v(inn)

let decisions  = 8
let steps      = 96
let half_vdd   = supply/2
let wrong      = 0
let worst_ns   = 0
let missing    = 0
let timed      = 0

* decisions at several common modes
* From 0 V the configured pseudo-transient can lead the PSP model to a square
* root of a negative number at a Newton trial point, and the NaN stops the run
* with timestep too small (sample 1 at 0.25 of vdd). Gmin and source stepping
* go first in that run only, with the pseudo-transient as the fallback. Used in
* every run, they shift the start of each transient, and sample 7 then met the
* same NaN in its transient at 0.5 of vdd. A reset restores the configured
* optran, so optran follows it.
foreach frac 0.25 0.375 0.5 0.625 0.75
  alterparam cmfrac = $frac
  alterparam ramp = 0
  reset
  if $frac eq 0.25
    optran 0 1 1 10n 5u 0
  end
  tran 0.5n 1.8u
  let k = 0
  let previous_right = 0
  while k lt decisions
    let t_sample = (k + 1.45)*period_s
    let expected = 1 - (k - 2*floor(k/2))
    meas tran level find v(out) at=$&t_sample
    let got = level gt half_vdd
    let right = got eq expected
    if right eq 0
      let wrong = wrong + 1
    end

    * out toggles only after two right decisions in a row
    if right*previous_right gt 0
      let t_strobe = (k + 0.25)*period_s
      let delay = -1
      meas tran delay trig v(strobe) val=$&half_vdd rise=1 td=$&t_strobe targ v(out) val=$&half_vdd cross=1 td=$&t_strobe
      if delay lt 0
        let missing = missing + 1
      else
        let timed = timed + 1
        if delay*1e9 gt worst_ns
          let worst_ns = delay*1e9
        end
      end
    end
    let previous_right = right
    let k = k + 1
  end
end

* offset from a slow staircase at mid supply
alterparam cmfrac = 0.5
alterparam ramp = 1
reset
tran 0.5n 19.4u
let k = 0
let offset = 1
while k lt steps
  let t_sample = (k + 1.45)*period_s
  meas tran level find v(out) at=$&t_sample
  if level gt half_vdd
    if offset gt 0.5
      let offset = ramp_low_v + ramp_step_v*(k - 0.5)
    end
  end
  let k = k + 1
end
let offset_mv = offset*1000

echo "wrong_decisions = $&wrong"
echo "missed_decisions = $&missing"
* a delay is timed only after two right decisions in a row, which a sample
* whose offset exceeds the 1 mV steps never makes
echo "delays_timed = $&timed"
if timed gt 0
  echo "delay_ns = $&worst_ns"
end
echo "offset_mv = $&offset_mv"
.endc

.end
