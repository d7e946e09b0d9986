* ==============================================================================
* measure_passband.inc  Deviation from the 0.5 dB Chebyshev prototype
* ==============================================================================

* ideal 0.5 dB Chebyshev, third order, on the measured edge
if f3db gt 0
  let ripple_edge = f3db / 1.16749
  let x = real(frequency) / ripple_edge
  let chebyshev = 4*x*x*x - 3*x
  let ideal_db = -10 * log10(1 + 0.12202 * chebyshev * chebyshev)
  let deviation = abs(hdb - ideal_db) * (x le 0.8)
  let passband_db = vecmax(deviation)
  echo "passband_db = $&passband_db"
else
  echo "passband not measured: no edge"
end
