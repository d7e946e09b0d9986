* ==============================================================================
* measure_edge.inc  -3 dB edge of the differential response
* ==============================================================================

* response and its gain at the first frequency of the sweep
let h = v(outp) - v(outn)
let hdb = db(h)
let gain_dc_db = hdb[0]
let gain_dc_real = real(h[0])

* The filter's DC gain is +1, and a response of the other sign has the same
* magnitude, so the edge is taken only when the low-frequency gain is positive.
* Otherwise f3db stays 0, which every bench counts as a failed measure.
let f3db = 0
if gain_dc_real gt 0
  let level = gain_dc_db - 3.0103
  meas ac f3db when hdb=level fall=1
end
