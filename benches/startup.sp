* posy_bias start-up bench
* ==============================================================================
* startup.sp  Start-up of posy_bias after a supply ramp
* ==============================================================================

.param ramp_us = 1
.csparam ramp = {ramp_us*1u}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vsupply vdd      0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
Vheld   held_vdd 0 {vdd}
Vground vss      0 0

* ------------------------------------------------------------------------------
* Ramped bias and its eight consumers
* ------------------------------------------------------------------------------
XDUT vdd vss vcm ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 posy_bias

Vsense0 ibias0 load0 0
Vsense1 ibias1 load1 0
Vsense2 ibias2 load2 0
Vsense3 ibias3 load3 0
Vsense4 ibias4 load4 0
Vsense5 ibias5 load5 0
Vsense6 ibias6 load6 0
Vsense7 ibias7 load7 0

* the input diode of posy_ota
XMload0 load0 load0 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMload1 load1 load1 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMload2 load2 load2 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMload3 load3 load3 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMload4 load4 load4 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMload5 load5 load5 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMload6 load6 load6 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMload7 load7 load7 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ------------------------------------------------------------------------------
* Bias released from the zero-current state
* ------------------------------------------------------------------------------
* A ramp alone starts the core through leakage and coupling in simulation, so
* this copy sits on a steady supply with its core held at zero current at
* t = 0. Only the start-up circuit can bring it up.
XHELD held_vdd vss held_vcm held0 held_spare held_spare held_spare held_spare
+ held_spare held_spare held_spare posy_bias

Vheldsense held0 held_load 0
XMheldload held_load held_load vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Vheldspare held_spare 0 0

.ic v(xheld.pdiode)={vdd} v(xheld.ndiode)=0 v(xheld.degen)=0 v(xheld.kick)=0

.control
set noaskquit
save vsense0#branch vsense1#branch vsense2#branch vsense3#branch vsense4#branch
+ vsense5#branch vsense6#branch vsense7#branch vsupply#branch vheldsense#branch vcm

* operating point
op
let bias_ua = i(vsense0)*1e6
let outputs = i(vsense0) + i(vsense1) + i(vsense2) + i(vsense3)
+ + i(vsense4) + i(vsense5) + i(vsense6) + i(vsense7)
let core_ua = (-i(vsupply) - outputs)*1e6
let vcm_v = v(vcm)
echo "bias_ua = $&bias_ua"
echo "core_ua = $&core_ua"
echo "vcm_v = $&vcm_v"

* supply ramp
let stop = ramp + 40e-6
tran 10n $&stop uic
let bias = i(vsense0)
let final = bias[length(bias) - 1]
let error = abs(bias/final - 1)
meas tran settled when error=0.05 fall=last
let start_us = (settled - ramp)*1e6
if start_us < 0
  let start_us = 0
end

* A bias that never came up settles trivially at zero current, so it is
* charged the whole window.
if final < 2e-6
  let start_us = 40
end
let final_ua = final*1e6
echo "final_ua = $&final_ua"
echo "start_us = $&start_us"

* release from zero current
let held = i(vheldsense)
let held_final = held[length(held) - 1]
let held_ratio = held/held_final
meas tran held_rise when held_ratio=0.95 rise=1
let held_ua = held_final*1e6
let held_start_us = held_rise*1e6
if held_final < 2e-6
  let held_start_us = 40
end
echo "held_ua = $&held_ua"
echo "held_start_us = $&held_start_us"
.endc
.end
