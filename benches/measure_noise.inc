* ==============================================================================
* measure_noise.inc  Output noise and dynamic range
* ==============================================================================

* full scale of 0.8 Vpp differential, 0.283 Vrms
let noise_uvrms = 1e6 * onoise_total
let dr_db = 20 * log10(0.283 / onoise_total)
echo "noise_uvrms = $&noise_uvrms"
echo "dr_db = $&dr_db"
