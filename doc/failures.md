# Design failures

Each entry is a failure met while designing posy-ladder, with its cause and its fix.

## 1. Blocks

| Block | Failure | Cause | Fix |
|---|---|---|---|
| posy_ota | DC gain of 57 dB at tt | the NMOS pair's intrinsic gain is about 25 at 0.45 V of Vds (DIBL) | cascode on the input pair, its gate one Vgs above the tail; 65.8 to 70.8 dB over the corners |
| posy_ota | PMOS Vsg up to 0.2 V high | the PMOS model misbehaves for fingers wider than about 10 um | fingers of 10 um or less |
| posy_ota | output sinks 13 % over their ratio | NMOS DIBL at 0.6 V of Vds against the 0.29 V diode | sinks sized at 3.6 units |
| posy_ota | extra positive common-mode loop | the cascode gate was fed through rhigh from vdd | cascode gate fed from a PMOS mirrored off the CMFB diode |
| posy_ota | outputs stayed at vss after enable with both input pairs off (CM error -540 mV) | PMOS loads hold the first stage high and the CMFB acts only through them | bleeds of 0.7 uA pull both first-stage outputs down; error -2 mV |
| posy_bias | 18.8 uA instead of 10 uA | moderate inversion needs about 88 mV across the resistor, not 47 mV | 15 kOhm rppd, 10.1 uA at tt |
| posy_bias | ramp bench blind to a missing start-up | the supply ramp starts the core through leakage and coupling in simulation | a second copy held at zero current by .ic on a steady supply |
| posy_bank | vg switch of 3.2 kOhm at W = 10 um (ss, 0 C) | halo implant raises Vth at minimum L; narrow fingers are worse | L = 0.3 um with 2 um fingers a unit; Ron C 1.30 ns at slow_cold |
| posy_wave_series, posy_wave_shunt | every DC gain -1 and every high-frequency sign inverted | inputs were cross-coupled relative to the OTA input instead of its output | each summing node takes its inputs from the side of the wave that matches the OTA output it feeds |
| posy_wave_series, posy_wave_shunt | whole-filter operating point of 10 to 25 s | 258 rhigh instances in chains of 15 kOhm units, each a compact model with internal nodes | one rhigh instance per resistor in the schematic, drawn later as units; LVS merges series resistors |

## 2. Whole filter and benches

| Part | Failure | Cause | Fix |
|---|---|---|---|
| posy_search in ngspice | every count ran twice as fast | adc_bridge with in_low below in_high passes 0 to X to 1, and Verilog counts 0 to X and X to 1 as two rising edges | in_low equal to in_high at vdd/2 |
| posy_search in ngspice | ac and noise after the search warned of 0 co-simulator ports, which voids the run | a used Icarus VVP cannot restart when ngspice rebuilds d_cosim at the next analysis | Verilator library from vlnggen behind one input and one output vector |
| tune bench | no noise analysis | a save list restricts the vectors, and .noise then saves nothing | save all before .noise |
| tune bench | the logic's power was not added | a .param is not visible in .control | the generated power file uses .csparam |
| stability bench | loop gain of 27 instead of about 500 at 10 kHz | the input's ac source stayed on during the injections | input ac magnitude set to 0 for the loop runs; the method was checked on an ideal amplifier loop |
| steps bench | 26 minutes at tt | two operating points a code, each falling back to source stepping | noopiter, one operating point a code from the ac, gate levels checked at codes 0, 10, 21 and 31 |
