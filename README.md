# posy-ladder

posy-ladder is a self-tuned continuous-time anti-aliasing filter IP for IHP SG13G2. It is a third-order 0.5 dB Chebyshev lowpass with a 100 kHz ripple edge (-3 dB at 116.7 kHz), realised as a wave active filter, and it runs from 1.08 to 1.32 V on sg13_lv devices from 0 to 70 C. It is placed in front of the ADC of a wearable bio-impedance and ECG chip.

The doubly terminated ladder (series L1, shunt C2, series L3) becomes three wave two-ports. Each two-port holds two fully differential OTAs, rhigh resistors and cap_cmim banks, so the ladder's low sensitivity to component values survives. After power-up an on-chip master balances the current of an rhigh resistor against the charge of a switched bank at the 1 MHz clock, and a 5-bit successive search sets the same code in the master and in all 24 filter banks. doc/datasheet.md gives its pins, characteristics, tuning and test procedures, integration and layout.

## 1. Block diagram

```
          +-----------+  B2   +-----------+  B2   +-----------+
 inp/n -->| wave L1   |------>| wave C2   |------>| wave L3   |--> outp/n
   (A1)   | series    |<------| shunt     |<------| series    |<-- vcm (A2)
          +-----------+  B1   +-----------+  B1   +-----------+
           | B1 of L1                 ^ fcode[4:0], five sg13g2_mux2_1
           v                          |   test_mode ? code_force : code_search
 atest <-- posy_mux <-- intp          |
                          posy_master --> posy_comparator --> posy_search (SystemVerilog)
                          posy_bias: constant-gm currents, vcm
```

The cells are hand-written SPICE subcircuits in cells/, one block a file. The search logic is rtl/posy_search.sv and runs inside ngspice through d_cosim.

| Cell | Function |
|---|---|
| posy_ota | two-stage Miller OTA, NMOS input pair with cascode, resistive CMFB, start-up bleeds, enable |
| posy_bank | 5-bit two-segment cap_cmim bank, C = 1.64^b4 (3.25 pF + k 0.128 pF), 2.61:1, NMOS switches to the virtual ground, code and its complement as inputs |
| posy_wave_series | series-L wave two-port, R_L 240 kOhm, damping R_s of R/20 on each capacitive input; drawn by script, and simulated extracted in L1 and L3 (doc/design.md, section 3) |
| posy_wave_shunt | shunt-C wave two-port, R_C 165 kOhm, capacitive inputs cross-coupled |
| posy_master | R_m against a switched posy_bank, half-unit subtraction, boundary capacitor at trial code 16, chopper, phase generator (phase 1 held during reset), power-down |
| posy_comparator | clocked StrongARM with SR latch |
| posy_bias | constant-gm beta multiplier (rppd) with start-up, eight 10 uA outputs, vcm divider |
| posy_mux | transmission-gate test mux with a series resistor to the pad, each path decoded from both selects |
| posy_tuning | tuning path: posy_bias, posy_master, posy_comparator, posy_mux, the logic and its output buffers |
| posy_ladder | top level: the tuning path first, then the three two-ports, the code mux and the code complements |
| posy_search | search sequencer: reset synchroniser, 16 warm-up cycles, then 18 cycles a bit; placed and routed by the kit's OpenROAD flow |


## 2. Results

The table below is the spec table of the whole `signoff run signoff/posy_ladder.toml` made by .ci/run in a clean clone of commit 8bebc14 beside ../shared, with an empty HOME. It ended SIGNOFF PASS, and `signoff run signoff/posy_wave_series.toml` in the same run ended SIGNOFF PASS too. L1 and L3 simulate the extracted posy_wave_series (capacitance-only extraction of the drawn layout); C2, the master and every other block are schematic, simulated on transistors with the kit's models, and signoff labels these rows "met on the schematic" because the configuration is of kind models. model_agreement compares the real-number model with the transistors, and the logic and flow rows come from the search logic in Icarus, Verilator and the OpenROAD flow. The mismatch run is eight fixed-seed samples at tt on the search bench, and the four planted faults (start-up held off, start-up left on, a bank unit left out, the search start taken from the first synchroniser flop) were caught in the same run. The two stretch goals are the dynamic range, missed at 69.1 dB against 75 dB (doc/datasheet.md, section 5.5), and the THD at -70 dB, met.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency after the on-chip search, typical corner | at least 112.03, at most 121.37 | 117.68 | kHz | tt | 117.68 | 117.68 | met on the schematic |
| -3 dB frequency after the on-chip search, every corner | at least 112.03, at most 121.37 | 113.37 | kHz | slow_cold | 113.37 | 118.77 | met on the schematic |
| -3 dB frequency after the on-chip search, mismatch run | at least 112.03, at most 121.37 | 116.5 | kHz | tt sample 6 | 116.5 | 116.8 | met on the schematic |
| largest deviation from the prototype scaled to the measured edge, up to 0.8 of the ripple edge, mismatch run | at most 0.4 | 0.2477 | dB | tt sample 2 | 0.0399 | 0.2477 | met on the schematic |
| differential output noise from .noise, 100 Hz to 200 kHz | at most 120 | 99.065 | uVrms | slow_cold | 87.635 | 99.065 | met on the schematic |
| 0.283 Vrms full scale over the output noise | at least 75 | 69.117 | dB | slow_cold | 69.117 | 70.182 | missed on the schematic (stretch) |
| supply power with the master idle | at most 1.2 | 0.9094 | mW | tt | 0.9094 | 0.9094 | met on the schematic |
| THD, 0.8 Vpp differential at 10 kHz, drawn two-port in the filter | at most -60 | -96.74 | dB | fast_hot | -102.34 | -96.74 | met on the schematic |
| THD, 0.8 Vpp differential at 10 kHz | at most -70 | -96.74 | dB | fast_hot | -102.34 | -96.74 | met on the schematic (stretch) |
| smallest -3 dB frequency step between forced codes | at least 1 | 2.2222 | % | fast_hot | 2.2222 | 2.3395 | met on the schematic |
| largest -3 dB frequency step between forced codes | at most 4 | 3.8387 | % | fast_hot | 3.8029 | 3.8387 | met on the schematic |
| worst differential phase margin of each OTA placement and each loop between two-ports, in the whole filter, at the searched code and codes 0 and 31 | at least 60 | 75.16 | deg | fast_hot | 75.16 | 84.09 | met on the schematic |
| worst common-mode phase margin of each OTA placement, in the whole filter, at the searched code and codes 0 and 31 | at least 45 | 64.64 | deg | fast_hot | 64.64 | 69.53 | met on the schematic |
| bias settled within 5 % after the supply ramp ends | at most 20 | 0.27577 | us | slow_cold ramp_us=1 | 0 | 0.27577 | met on the schematic |
| model against transistors, -3 dB frequency after the search | at most 2 | -0.16137 | % | tt | -0.54736 | -0.16137 | met on the schematic |
| self-checking bench around the model, Icarus and Verilator | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow and fast corners, 5 % derate | at least 0 | 798.68 | ns | tt | 798.68 | 798.68 | met |
| worst hold slack, slow and fast corners, 5 % derate | at least 0 | 0.114 | ns | tt | 0.114 | 0.114 | met |
| routing violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| tune_done high and master_en low after the search | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| searched code, at least one code of the bank spare at each end | at least 1, at most 30 | 1 |  | slow_cold | 1 | 28 | met on the schematic |
| searched code, at least one code of the bank spare at each end, mismatch run | at least 1, at most 30 | 12 |  | tt sample 1 | 12 | 12 | met on the schematic |
| tune_done high and master_en low after the search of the tuning path alone, mismatch run | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| bits in which code_search and code_master differ one clock period after tune_done rises | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| bits in which code_search and code_master differ one clock period after tune_done rises, tuning path alone, mismatch run | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| bank gate levels at the test-mode operating point against the code that the tuning path found, mismatch run | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| code lines and their complements at the banks against code_search after the search, normal mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| bank gate levels at the test-mode operating point against the searched code | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| supply current at the test-mode operating point, so that a bias resting at zero current fails | at least 300 | 530.08 | uA | slow_cold | 530.08 | 1098.6 | met on the schematic |
| bank gate levels against the forced code, every code from 0 to 31 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| forced codes whose -3 dB frequency could not be measured | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| bisection steps whose -3 dB frequency could not be measured | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| differential fundamental at the output of the THD run, 0.8 Vpp in at 10 kHz | at least 0.76, at most 0.84 | 0.7907 | Vpp | fast_hot | 0.7907 | 0.7935 | met on the schematic |
| largest output common-mode error of the six filter OTAs from 20 us after the ramp to the end of the search | at most 50 | 2.4449 | mV | slow_cold | 1.0368 | 2.4449 | met on the schematic |
| atest against intp during the last bit, mux_sel 01, largest error of four one-period averages over the swing | at most 10 | 0.45786 | % | slow_cold | 0.056721 | 0.45786 | met on the schematic |
| atest against B1 of L1 with a 100 kHz tone, mux_sel 10, rms error over the swing | at most 10 | 3.1612 | % | slow_cold | 2.1632 | 3.1612 | met on the schematic |
| bias settled within 5 % after release from zero current on a steady supply | at most 20 | 0.48664 | us | slow_cold | 0.33105 | 0.48664 | met on the schematic |
| largest supply current of a copy without start-up in 40 us after release from zero current, vcm divider included (a live copy draws about 96 uA); only slow_cold tests the need for a start-up | at most 10 | 3.241 | uA | slow_cold | 3.241 | 3.241 | met on the schematic |
| bias output current 40 us after a 1 us supply ramp, within the band of the three corners, so that a start-up left on fails | at least 6, at most 15 | 14.315 | uA | fast_hot | 7.3797 | 14.315 | met on the schematic |
| largest current through the start-up's kick device in the last 10 us of the 40 us after the ramp, ramped and released copies (1.8 to 10.4 uA with the start-up left on) | at most 0.01 | 9.7638e-07 | uA | fast_hot | 4.5289e-12 | 9.7638e-07 | met on the schematic |
| worst differential phase margin of the master OTA, reset on and off, phase 1 and 2, codes 0 and 31, chopper straight and crossed | at least 60 | 82.38 | deg | slow_cold | 82.38 | 91.93 | met on the schematic |
| worst common-mode phase margin of the master OTA in the same states | at least 45 | 70.05 | deg | fast_hot | 70.05 | 75.36 | met on the schematic |
| model's search against the need swept over every code, largest distance of the found code's bank capacitance from the need, in steps of the bank around the need | at most 0.5 | 0.4688 |  | tt | 0.4688 | 0.4688 | met on the schematic |
| smallest step of the schematic bank between neighbouring codes, posy_bank alone | at least 1 | 2.5423 | % | tt | 2.5423 | 2.5425 | met on the schematic |
| largest step of the schematic bank between neighbouring codes, posy_bank alone | at most 4 | 3.9481 | % | slow_cold | 3.9477 | 3.9481 | met on the schematic |

The search bench and the whole-circuit tune bench found the same code at each corner, 12 at tt, 1 at slow_cold and 28 at fast_hot (search.code and tune.code), with the same edges. Every mismatch sample ended on code 12, with edges of 116.50 to 116.80 kHz and passband deviations of 0.040 to 0.248 dB, and the core bias current printed by the two decks of each sample agrees to the last digit, which shows that the tuning path takes the same mismatch draws in both. The model found the transistors' code at every corner, with its edge 0.16 to 0.55 % below theirs. posy_search routed to 196 standard cells (3242 um2) on a die of 119.87 by 119.87 um, with 798.68 ns of setup and 0.114 ns of hold slack.

`make crossings` at commit 8bebc14 (doc/crossings.md, outside CI) ran the block benches at four crossings of the corners, the search bench with the output noise at fifteen (supply and temperature crossed with typical, slow and fast devices, the passives crossed against the devices, and the rounding case of DR-1) and the whole tune bench at the rounding case. The search ended within 4 % of 116.7 kHz on codes 1 to 28 at every crossing where it ran through, and the output noise after the search met 120 uVrms at each, from 80.50 uVrms (ff, 1.32 V, 0 C) to 106.58 uVrms (ss, 1.08 V, 70 C, slow passives), the case that the locked corners do not reach. At tt, 1.08 V and 0 C the search transient stopped with timestep too small; its decks run by hand, the search with KLU, gave code 10, 116.52 kHz and 90.76 uVrms. The model block run at ff, 1.08 V, 70 C settled at a dead operating point at code 12, and the master block bench had not ended after its 20 minutes at any of the four block crossings. These three stand in signoff/pending. startup_needed is missed at the three crossings other than slow_cold, where leakage alone lifts a core without start-up out of zero current (the row is held at slow_cold for that reason).

## 3. Use

The project needs the `signoff` sign-off tool, ngspice 45 with Verilator and vlnggen, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts, KLayout, Magic, Netgen and the ihp-sg13g2 kit under PDK_ROOT. `signoff run` judges every row of the specification over the corners and the mismatch run, and its last line is the verdict: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands do all the work, as root in a fresh shell. Each first installs the Debian packages that are missing (make, patch, g++ for vlnggen, python3-numpy, python3-pytest) and calls Debian's python3.

| Command | What it does |
|---|---|
| `make tune` | the whole filter on transistors at the typical corner: power-up, on-chip search, then ac and noise in test mode at the found code. It states its duration (about 20 minutes) and ends with a summary of the code, the -3 dB frequency, the noise, the power and the run time |
| `make check` | builds the logic library and its power figure, draws the layouts and reduces the two-port's extracted netlist, runs the tests of the scripts, then `signoff run` on signoff/posy_ladder.toml and signoff/posy_wave_series.toml, and fails if either ends SIGNOFF FAIL |

.ci/run installs the same packages, calls `make check` under bash's `time`, which prints the wall and CPU time of the whole run, and prints signoff/pending. Outside CI, `make crossings` runs the block benches, the search with the output noise and the tune bench at crossings of the corners (doc/crossings.md), `make records` runs the datasheet's records (doc/records.md and the plot data in doc/data/), `make flow` runs the search logic's OpenROAD flow alone, and `make datasheet SIGNOFF_RUN=DIR RUN_NOTE=TEXT` remakes doc/datasheet.md and its plots from a sign-off run's values.

## 4. CPU time

The whole .ci/run of section 2 took 53.6 minutes on 8 cores and 345.5 CPU minutes (user 344.1, system 1.4, from bash's time), beyond the 200 CPU minutes that let a 2-core CI machine finish inside its 120 minutes. For its first 27 minutes it shared the machine with the tune run of `make crossings` and the end of `make records`. The clean-clone run of 7f4cb14, with the 1 um OTA loads and nothing else running, had taken 140.3 CPU minutes. The 2 um loads do not account for the difference as far as it was measured: the tune deck cut after 12 us at tt, run alone twice at once, took 98.3 s of analysis with the 2 um loads and 98.2 s with the 1 um loads (1539 against 1521 time points), and the search transient of the 1 um design took 408.6 CPU seconds at tt beside other runs, against 290 s in a quiet run and 392 to 462 s for the 2 um design in this run. The master_loop bench's gmin stepping (doc/failures.md, section 2) adds about 6 CPU minutes.

The table below gives each bench's CPU time in that run against its cap, the share of the 200 CPU minutes set for it. scripts/cpu_by_bench.py read it from /proc twice a second during the run, charging each process to the bench whose run folder it worked in, so a process shorter than half a second is missed.

| Bench | Runs | CPU (min) | Cap (min) |
|---|---|---|---|
| tune | 3 corners | 111.8 | 50 |
| search | 3 corners with the model, 8 mismatch samples | 106.2 | 57 |
| model, model_bank and the bank fault | 3 corners each | 14.8 | 12 |
| steps | 3 corners | 18.1 | 21 |
| thd | 3 corners | 19.6 | 18 |
| stability | 3 corners | 50.2 | 16 |
| startup and its two faults | 3 corners, ramps of 1 us and 1 ms | 7.4 | 8 |
| master_loop | 3 corners | 6.4 | 3 |
| logic, flow and the logic fault | once | 2.8 | 7 |
| build, tests and the rest | once | 8.1 | 8 |
| whole run | | 345.5 | 200 |

Every bench but master_loop took 2.0 to 2.9 times its CPU time of the 7f4cb14 run, which points to the shared machine rather than to the circuit; the budget stays unmet until a quiet clean-clone run shows otherwise.

## 5. Documents

| File | Contents |
|---|---|
| doc/datasheet.md | description, pins, operating conditions, electrical characteristics, tuning and test procedures, integration, layout |
| doc/design.md | search timing, the benches and how each works, layout, simulation notes, the real-number model and its parameters |
| doc/records.md | records beyond the specification: drift, code step under a tone, THD near the edge and over mismatch, noise to 10 MHz, rejection, vcm load |
| doc/crossings.md | block benches at four crossings of the corners, the search with the output noise at fifteen, the tune bench at the rounding case |
| doc/design_review.rst | every finding of the design reviews with its fix and the test or run that covers it |
| doc/failures.md | every design failure met, with its cause and fix |
