* ==============================================================================
* measure_steps.inc  Signed edge steps between neighbouring codes
* ==============================================================================

* a step is positive when the edge moves the way the code should move it
let steps = 100 * (edges[0,30] - edges[1,31]) / edges[0,30]
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
