posy_wave_series and posy_wave_shunt transfer functions at code 13
* ==============================================================================
* wave.sp  Wave two-port transfers, DC and high-frequency gains
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vvdd      vdd     0     {vdd}
Vvcm      vcm     0     {vdd/2}

Iseries1  vdd     series_ibias1  10u
Iseries2  vdd     series_ibias2  10u
Ishunt1   vdd     shunt_ibias1   10u
Ishunt2   vdd     shunt_ibias2   10u

* ------------------------------------------------------------------------------
* Incident waves through 100 Ohm, A1 driven first
* ------------------------------------------------------------------------------

Vseries_a1p  series_a1p_source vcm dc 0 ac 0.5
Vseries_a1n  series_a1n_source vcm dc 0 ac 0.5 180
Vseries_a2p  series_a2p_source vcm dc 0 ac 0
Vseries_a2n  series_a2n_source vcm dc 0 ac 0 180
Rseries_a1p  series_a1p_source series_a1p 100
Rseries_a1n  series_a1n_source series_a1n 100
Rseries_a2p  series_a2p_source series_a2p 100
Rseries_a2n  series_a2n_source series_a2n 100

Vshunt_a1p   shunt_a1p_source  vcm dc 0 ac 0.5
Vshunt_a1n   shunt_a1n_source  vcm dc 0 ac 0.5 180
Vshunt_a2p   shunt_a2p_source  vcm dc 0 ac 0
Vshunt_a2n   shunt_a2n_source  vcm dc 0 ac 0 180
Rshunt_a1p   shunt_a1p_source  shunt_a1p  100
Rshunt_a1n   shunt_a1n_source  shunt_a1n  100
Rshunt_a2p   shunt_a2p_source  shunt_a2p  100
Rshunt_a2n   shunt_a2n_source  shunt_a2n  100

* ------------------------------------------------------------------------------
* Two-ports
* ------------------------------------------------------------------------------

* en high, code 13 on b0 to b4, its complement on b0_n to b4_n
Xseries vdd 0 series_a1p series_a1n series_a2p series_a2n
+ series_b1p series_b1n series_b2p series_b2n vcm series_ibias1 series_ibias2
+ vdd vdd 0 vdd vdd 0 0 vdd 0 0 vdd posy_wave_series

Xshunt vdd 0 shunt_a1p shunt_a1n shunt_a2p shunt_a2n
+ shunt_b1p shunt_b1n shunt_b2p shunt_b2n vcm shunt_ibias1 shunt_ibias2
+ vdd vdd 0 vdd vdd 0 0 vdd 0 0 vdd posy_wave_shunt

* ------------------------------------------------------------------------------
* Next-stage loads
* ------------------------------------------------------------------------------
* A series two-port drives the inputs of a shunt one and the other way round.
* Each output sees the next OTA's input resistor and its damped capacitive input,
* returned to vcm in place of the next summing node.

Rload_series_b1p  series_b1p       vcm              165k
Rdamp_series_b1p  series_b1p       series_b1p_damp  8.25k
Cload_series_b1p  series_b1p_damp  vcm              5.2p
Rload_series_b1n  series_b1n       vcm              165k
Rdamp_series_b1n  series_b1n       series_b1n_damp  8.25k
Cload_series_b1n  series_b1n_damp  vcm              5.2p
Rload_series_b2p  series_b2p       vcm              165k
Rdamp_series_b2p  series_b2p       series_b2p_damp  8.25k
Cload_series_b2p  series_b2p_damp  vcm              5.2p
Rload_series_b2n  series_b2n       vcm              165k
Rdamp_series_b2n  series_b2n       series_b2n_damp  8.25k
Cload_series_b2n  series_b2n_damp  vcm              5.2p

Rload_shunt_b1p   shunt_b1p        vcm              240k
Rdamp_shunt_b1p   shunt_b1p        shunt_b1p_damp   12k
Cload_shunt_b1p   shunt_b1p_damp   vcm              5.2p
Rload_shunt_b1n   shunt_b1n        vcm              240k
Rdamp_shunt_b1n   shunt_b1n        shunt_b1n_damp   12k
Cload_shunt_b1n   shunt_b1n_damp   vcm              5.2p
Rload_shunt_b2p   shunt_b2p        vcm              240k
Rdamp_shunt_b2p   shunt_b2p        shunt_b2p_damp   12k
Cload_shunt_b2p   shunt_b2p_damp   vcm              5.2p
Rload_shunt_b2n   shunt_b2n        vcm              240k
Rdamp_shunt_b2n   shunt_b2n        shunt_b2n_damp   12k
Cload_shunt_b2n   shunt_b2n_damp   vcm              5.2p

.include $ROOT/cells/posy_wave_shunt.spice

.control
set noaskquit

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
let offset = 0
foreach port series_b1p series_b1n series_b2p series_b2n shunt_b1p shunt_b1n shunt_b2p shunt_b2n
  let error = abs(v($port) - v(vcm))
  if error > offset
    let offset = error
  end
end
let out_offset_mv = offset * 1e3
let supply_ua = -i(vvdd) * 1e6
echo "out_offset_mv = $&out_offset_mv"
echo "supply_ua = $&supply_ua"

* ------------------------------------------------------------------------------
* Transfers from A1, then from A2
* ------------------------------------------------------------------------------
* The DC gain is read at 100 Hz and the high-frequency gain at 1 MHz, as real
* parts so that a sign error shows. At 1 MHz, R_s and the OTA's bandwidth
* already take 10 to 25 % off a capacitive path. tau comes from the -3 dB
* point of each path.

foreach incident a1 a2
  ac dec 40 100 2meg
  foreach kind series shunt
    let wave = v({$kind}_{$incident}p) - v({$kind}_{$incident}n)
    foreach reflected b1 b2
      let gain      = (v({$kind}_{$reflected}p) - v({$kind}_{$reflected}n)) / wave
      let magnitude = mag(gain)
      let in_phase  = real(gain)
      set figure = {$kind}_{$reflected}{$incident}
      meas ac {$figure}_dc find in_phase at=100
      meas ac {$figure}_hf find in_phase at=1meg
      if magnitude[0] > 0.5
        meas ac {$figure}_f3db when magnitude = 0.70711 fall=1
      else
        meas ac {$figure}_f3db when magnitude = 0.70711 rise=1
      end
      let tau_us = 1e6 / (2 * pi * {$figure}_f3db)
      echo "{$figure}_tau_us = $&tau_us"
    end
    alter @v{$kind}_a1p[acmag] = 0
    alter @v{$kind}_a1n[acmag] = 0
    alter @v{$kind}_a2p[acmag] = 0.5
    alter @v{$kind}_a2n[acmag] = 0.5
  end
end

.endc

.end
