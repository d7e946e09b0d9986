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
Vdead   dead_vdd 0 {vdd}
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
* Copies released from the zero-current state
* ------------------------------------------------------------------------------
* A ramp alone starts the core through coupling in simulation, so two more
* copies sit on a steady supply. Their .ic lines, without uic, hold each core
* at zero current while the operating point is found, so that every other node
* starts from its own equilibrium, and let go at t = 0. XHELD is the cell as it
* is. XDEAD has its start-up removed by holding kick at vss. Leakage alone lifts
* XDEAD out of zero current after about 13.5 us at tt and 1.2 us at fast_hot,
* while at slow_cold it stays there, which is where the start-up is needed.

XHELD held_vdd vss held_vcm held0 held1 held2 held3 held4 held5 held6 held7 posy_bias
XDEAD dead_vdd vss dead_vcm dead0 dead1 dead2 dead3 dead4 dead5 dead6 dead7 posy_bias

Vheldsense held0 held_load 0
XMheldload0 held_load held_load vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMheldload1 held1 held1 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMheldload2 held2 held2 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMheldload3 held3 held3 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMheldload4 held4 held4 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMheldload5 held5 held5 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMheldload6 held6 held6 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMheldload7 held7 held7 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

Vdeadsense dead0 dead_load 0
XMdeadload0 dead_load dead_load vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMdeadload1 dead1 dead1 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMdeadload2 dead2 dead2 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMdeadload3 dead3 dead3 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMdeadload4 dead4 dead4 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMdeadload5 dead5 dead5 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMdeadload6 dead6 dead6 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMdeadload7 dead7 dead7 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* start-up removed: kick held at vss, which also takes the pull-up's current
Vkill xdead.kick vss 0

.ic v(xheld.pdiode)={vdd} v(xheld.ndiode)=0 v(xheld.degen)=0
.ic v(xdead.pdiode)={vdd} v(xdead.ndiode)=0 v(xdead.degen)=0

.control
set noaskquit

* The configuration's pseudo-transient operating point ignores .ic and
* .nodeset, so this bench finds its points by Newton iteration first.
optran 1 1 1 10n 5u 0
save vsense0#branch vsense1#branch vsense2#branch vsense3#branch vsense4#branch
+ vsense5#branch vsense6#branch vsense7#branch vsupply#branch vheldsense#branch
+ vdeadsense#branch vdead#branch vkill#branch vcm dead_vcm
+ @n.xdut.xmkick.nsg13_lv_nmos[ids] @n.xheld.xmkick.nsg13_lv_nmos[ids]

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let bias_ua = i(vsense0)*1e6
let outputs = i(vsense0) + i(vsense1) + i(vsense2) + i(vsense3)
+ + i(vsense4) + i(vsense5) + i(vsense6) + i(vsense7)
let core_ua = (-i(vsupply) - outputs)*1e6
let vcm_v = v(vcm)
echo "bias_ua = $&bias_ua"
echo "core_ua = $&core_ua"
echo "vcm_v = $&vcm_v"

* ------------------------------------------------------------------------------
* Supply ramp, and release of the held copies at t = 0
* ------------------------------------------------------------------------------
let stop = ramp + 40e-6
set stop_time = "$&stop"
tran 10n $stop_time

let bias = i(vsense0)
let final = bias[length(bias) - 1]
let error = abs(bias/final - 1)
meas tran settled when error=0.05 fall=last
let ramp_start_us = (settled - ramp)*1e6
if ramp_start_us < 0
  let ramp_start_us = 0
end

* A bias that never came up settles trivially at zero current, so it is
* charged the whole window.
if final < 2e-6
  let ramp_start_us = 40
end
let final_ua = final*1e6
echo "final_ua = $&final_ua"
echo "ramp_start_us = $&ramp_start_us"

* the cell as it is, from zero current
let held = i(vheldsense)
let held_final = held[length(held) - 1]
let held_error = abs(held/held_final - 1)
let held_start_us = 40
if held_final > 2e-6
  meas tran held_settled when held_error=0.05 fall=last
  let held_start_us = held_settled*1e6
end
let held_ua = held_final*1e6
echo "held_ua = $&held_ua"
echo "held_start_us = $&held_start_us"

* the copy without start-up must stay where it was let go, over the same
* 40 us at every ramp
let dead_current = -i(vdead) - i(vkill)
meas tran dead_supply max dead_current from=0 to=40u
meas tran dead_output max i(vdeadsense) from=0 to=40u
let dead_supply_ua = dead_supply*1e6
let dead_output_ua = dead_output*1e6
echo "dead_supply_ua = $&dead_supply_ua"
echo "dead_output_ua = $&dead_output_ua"

* start-up is the ramp's settling alone; the held copy has its own row
let start_us = ramp_start_us
echo "start_us = $&start_us"

* A start-up left on adds its kick to the core and lifts the bias, so the
* kick current of both copies over the last 10 us must have fallen to leakage.
let kick_to = time[length(time) - 1]
let kick_from = kick_to - 10e-6
meas tran kick_ramp max @n.xdut.xmkick.nsg13_lv_nmos[ids] from=$&kick_from to=$&kick_to
meas tran kick_held max @n.xheld.xmkick.nsg13_lv_nmos[ids] from=$&kick_from to=$&kick_to
let kick_ua = kick_ramp*1e6
if kick_held > kick_ramp
  let kick_ua = kick_held*1e6
end
echo "kick_ua = $&kick_ua"
.endc
.end
