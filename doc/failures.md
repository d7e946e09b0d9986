# Design failures

Each entry is a failure met while designing posy-ladder, with its cause and its fix. Every figure below comes from the bench of the block in its row (benches/NAME.sp or the command of that name, the whole-filter benches for the second table) run by `signoff sim` at tt unless a corner is named. Blocks are their schematics, except that every whole-filter figure of an entry that names the extracted two-port, and every entry from the search bench, the stability bench after the layout and the model, simulates posy_wave_series extracted in L1 and L3.

## 1. Blocks

| Block | Failure | Cause | Fix |
|---|---|---|---|
| posy_ota | DC gain of 57 dB at tt | the NMOS pair's intrinsic gain is about 25 at 0.45 V of Vds (DIBL) | cascode on the input pair, its gate one Vgs above the tail; 65.8 to 70.8 dB over the corners |
| posy_ota | PMOS Vsg up to 0.2 V high | the PMOS model misbehaves for fingers wider than about 10 um | fingers of 10 um or less |
| posy_ota | output sinks 13 % over their ratio | NMOS DIBL at 0.6 V of Vds against the 0.29 V diode | sinks sized at 3.6 units |
| posy_ota | extra positive common-mode loop | the cascode gate was fed through rhigh from vdd | cascode gate fed from a PMOS mirrored off the CMFB diode |
| posy_ota | outputs stayed at vss after enable with both input pairs off (CM error -540 mV) | PMOS loads hold the first stage high and the CMFB acts only through them | bleeds of 0.7 uA pull both first-stage outputs down; error -2 mV |
| posy_ota | output noise over its 120 uVrms limit with slow devices at 70 C, at the code that the search found (search_noise bench of crossings/posy_crossings.toml, code 5): 122.17 uVrms at slow_hot_low (ss, 1.08 V, 70 C, rhigh, cap_cmim and hbt wcs) and 121.45 uVrms at slow_hot_high (1.32 V), against 106.54 at tt and 111.06 at slow_cold in sign-off; the locked corners put slow devices at 0 C only | per-device .noise at slow_hot_low, integrated from 100 Hz to 200 kHz: rhigh thermal noise 90.0 uVrms, MOS flicker noise 76.8 uVrms (39.5 % of the power), MOS channel noise 26.2 uVrms; the flicker came mostly from the first-stage PMOS loads (10u/1u), 29 uVrms a side in each OTA that makes a B2 wave. From slow_cold (code 1) to slow_hot_low the flicker rose from 64.6 to 76.8 uVrms and the resistors' noise from 86.3 to 90.0 uVrms | loads and CMFB diodes 2 um long: 106.58 and 106.14 uVrms at the two crossings. Tried first with the schematic two-port at slow_hot_low: 4 um gave 101.2 uVrms, but the OTA bench's common-mode margin fell from 75.5 to 42.5 deg at fast_hot (DC gain 65.8 to 58.0 dB); 3 um gave 103.0 uVrms, 51.6 deg and 62.4 dB; 2 um gave 107.1 uVrms, 63.1 deg and 65.8 dB |
| posy_ota | with the shift source at 2u/2u, the loads' length, the model bench's master run at tt stopped at 34 us and the search transient at slow_hot_high at 88 us, both with timestep too small at xbias.ndiode; KLU ran the search through but not the master run | not found: the master run at tt runs through with the shift source at 2u/1u or 1u/1u, and the search at slow_hot_high at 1u/1u | XMshiftsource 1u/1u, the same W/L and so the same 2 uA: the master run's window levels at tt are 0.16183 and -0.03281 V against 0.16152 and -0.03280 V with the 1 um loads, and the search at slow_hot_high ends on code 5 with the default solver |
| posy_bias | 18.8 uA instead of 10 uA | moderate inversion needs about 88 mV across the resistor, not 47 mV | 15 kOhm rppd, 10.1 uA at tt |
| posy_bias | ramp bench blind to a missing start-up | the supply ramp starts the core through leakage and coupling in simulation | a second copy held at zero current by .ic on a steady supply |
| posy_bias | the held copy started in 0.04 us with or without start-up | its .ic with uic is no equilibrium, and the configuration's pseudo-transient operating point ignores .ic and .nodeset | copies released by .ic without uic from a Newton operating point; a copy without start-up stays at 3.2 uA (divider included) at slow_cold, while leakage lifts it after about 13 us at tt and 0.8 us at fast_hot |
| posy_bias | .nodeset on the copy without start-up led its operating point to the live state at tt | the zero-current state of a beta multiplier is not stable where leakage flows | the zero state is held by .ic without uic and released at t = 0 |
| posy_bank | vg switch of 3.2 kOhm at W = 10 um (ss, 0 C) | halo implant raises Vth at minimum L; narrow fingers are worse | L = 0.3 um with 2 um fingers a unit; Ron C 1.30 ns at slow_cold |
| posy_wave_series, posy_wave_shunt | every DC gain -1 and every high-frequency sign inverted | inputs were cross-coupled relative to the OTA input instead of its output | each summing node takes its inputs from the side of the wave that matches the OTA output it feeds |
| posy_comparator | 5 to 10 mV of systematic offset | a NAND latch wired straight to the StrongARM outputs loaded the two sides by its held state | one inverter on each core output, feeding a NOR latch; -0.125 mV |
| posy_comparator | offset sigma of about 3.4 mV (4 samples) | 8u/1u input pair, 2u/0.5u latch | 16u/1u pair and 4u/1u latch; 2.3 mV sigma over 16 samples at tt |
| posy_mux | 5.9 kOhm switch at mid-rail at slow_cold | 4u/8u transmission gates | 8u/16u, 2.9 kOhm |
| posy_mux | mux_sel 11 turned both transmission gates on and tied intp to B1 of L1 | each select drove its own gate alone | each path is decoded from both selects, so 11 turns both off (mux bench at tt: -135 dB to the pad, -235 dB between the inputs) |
| posy_master | master OTA at 56.7 deg with the reset on in phase 2 at code 31 (master_loop bench, tt) | the dump into the shorted integrator hung the whole bank on the OTA output at unity feedback | phase 1 stays on while the reset is high; 82.4 deg worst over the three corners; the master bench's balance at tt moved from code 12.098 to 12.146 with the former bank |
| posy_bank | search ended on code 0 at slow_cold, edge 3.1 % low | the bank spanned 2.49:1 against 2.42:1 for the corners alone | C0 3.25 pF, Cu 3.95 % of C0, m = 1.64, 2.61:1; the steps bench puts 116.7 kHz at code 1.06 at slow_cold and 29.62 at fast_hot |
| posy_master | first trim balanced at code 11.9 instead of 13.5 | the bank's charging current through the reference taps adds about 5 % to the resistor's charge | a fixed rhigh-to-rhigh ratio, taken up by the trim |
| posy_master | search at tt found code 13, edge 112.3 kHz, 3.8 % low | the trim had been set for code 13, while the filter's edge shifts put the best code near 11.5 | trim length 7.71 um, set from the whole filter at typical; code 12, 115.1 kHz |
| posy_master | whole-filter operating point unsolvable at slow_cold | with en low both phases were off and the bank plates floated | phase1 stays on while en is low |
| posy_wave_series, posy_wave_shunt | whole-filter operating point of 10 to 25 s | 258 rhigh instances in chains of 15 kOhm units, each a compact model with internal nodes | one rhigh instance per resistor in the schematic, drawn later as units; LVS merges series resistors |

## 2. Whole filter and benches

| Part | Failure | Cause | Fix |
|---|---|---|---|
| posy_search in ngspice | every count ran twice as fast under Icarus | adc_bridge with in_low below in_high passes 0 to X to 1, and four-state Verilog counts 0 to X and X to 1 as two rising edges | the logic now runs in two-state Verilator, where the bridge's unknown level adds no edge |
| tune bench | transient stopped at 67.5 us at slow_cold, fast_hot and one mismatch sample, timestep too small at node clk | a single bridge threshold (in_low equal to in_high) let clk chatter across it | bridge hysteresis from 0.3 to 0.7 of vdd, abstol=1e-10 and a 20 ns step cap |
| posy_search in ngspice | ac and noise after the search warned of 0 co-simulator ports, which voids the run | a used Icarus VVP cannot restart when ngspice rebuilds d_cosim at the next analysis | Verilator library from vlnggen behind one input and one output vector |
| tune bench | no noise analysis | a save list restricts the vectors, and .noise then saves nothing | save all before .noise |
| tune bench | the logic's power was not added | a .param is not visible in .control | the generated power file uses .csparam |
| stability bench | loop gain of 27 instead of about 500 at 10 kHz | the input's ac source stayed on during the injections | input ac magnitude set to 0 for the loop runs; the method was checked on an ideal amplifier loop |
| steps bench | 26 minutes at tt | two operating points a code, each falling back to source stepping | one operating point a code from the ac, gate levels checked at codes 0, 10, 21 and 31 |
| every bench | whole-filter operating point failed at slow_cold after gmin and source stepping, with NaN in the pseudo-transient of 10 us steps | stiff switch and rhigh nodes | optran with 10 ns steps over 10 us for every operating point (a 2 us run left the outputs 7 mV from the true point) |
| tune bench | test-mode edge of 83 kHz, passband 31 dB off and 0.9 uA of supply current | the pseudo-transient operating point reads each source at t = 0, where the supply ramp is at 0 V | the ramped sources are altered to flat PWLs at their final levels before the test-mode analyses |
| tune bench | test_pad_integrator read 11.9 % with atest following intp | the rms error took in the charge-packet kicks that the pad's 100 ns RC smooths | the row compares one-clock-period averages of atest and intp |
| master bench | in make crossings at 4cc45bf one transient stopped at 17.0 us with timestep too small at vcm at fast_cold_slow_passives (ff, 1.2 V, 0 C, slow passives), so one strobe was missed (missed_strobes 1); the same crossing had run through at b665b20 | the default sparse solver, as in the thd bench's slow runs (section 3) | KLU for the master bench: `signoff sim crossings/posy_crossings.toml master --corner fast_cold_slow_passives` ran through (missed_strobes 0, balance at code 1.1625 against 1.1625 with the stopped run) in 8.6 CPU minutes, and at tt the balance stayed at code 12.839 (6.3 CPU minutes). doc/crossings.md keeps the run of 4cc45bf |
| master_loop bench | with the 2 um OTA loads, the operating point of the chopper-crossed reset state at fast_hot fell through source stepping into the pseudo-transient, which met a NaN (timestep too small at xbias.ndiode) and had not ended after 16 CPU minutes | Newton iteration from the previous state and source stepping both failed there | gmin stepping between them (optran 0 1 1): every state solves; at tt the margins are 89.86 and 72.56 deg, against 89.86 and 71.53 deg with the former order on the same OTA (with its 2u/2u shift source); 63, 71 and 328 CPU seconds at fast_hot, tt and slow_cold against about 14 s each before |
| search bench at typical_cold_low (make crossings at 8bebc14) | the search transient stopped with timestep too small at 59.5 us (tt, 1.08 V, 0 C) | not found; the 2u/2u shift source that stopped other transients is gone | not fixed: its decks run by hand with KLU for the search gave code 10 and 90.76 uVrms; listed in signoff/pending |
| model bench at fast_hot_low (make crossings at 8bebc14) | the two-port runs at code 12 read a DC gain of 0.0008 and no pole, so the model stopped on missing figures | a dead operating point of the two-ports at that code, met only with the 2 um loads | not fixed; listed in signoff/pending |
| thd bench over mismatch (make records at 8bebc14) | the pseudo-transient operating point failed in samples 1, 4 and 5, so the THD over the samples was not recorded | not found; all eight ran at cd66227 with the 1 um loads | not fixed; listed in signoff/pending |
| master bench | timestep too small at slow_cold at clock edges | a node between rhigh segments and an internal branch of the rhigh model | abstol=1e-10 and a 20 ns step cap in the master bench |
| comparator bench | every decision counted wrong | in a .control let, > redirects to a file | gt and lt |
| stability bench | 33 minutes at tt (signoff sim, tt, with the bank complements outside the banks) | 72 ac runs of Tian's injections, each with its own 10 us pseudo-transient operating point | one S-parameter run a code for each two-port, with a series port across each OTA break and a shunt port on each OTA output; Tian's injections are solved from the port admittances; 8 minutes at tt, every margin equal to that of the 72 runs to 0.1 deg (83.41 deg differential, 77.18 deg common mode) |
| stability bench | S-parameter run over all 24 ports of the six OTAs had not ended after 17 minutes | ngspice's S-parameter run grows as the factorial of its port count (8 ports: 3.5 s for 31 frequencies on a toy circuit) | the two OTAs of one two-port, 8 ports, a run |
| signoff run in CI | every tune run stopped at its 40-minute time-out, and CI failed after 90 minutes | the XSPICE bridges and the logic made ngspice cut trtol from 7 to 1, so the search transient took about 650 time points a microsecond (tune deck cut at 30 us, tt: 19468 points, 12.5 minutes); every operating point was a 10 us pseudo-transient in 10 ns steps (about 30 s on the whole filter at slow_cold) | xtrtol = 7 in the configuration, a charge tolerance of 0.1 pC for the search transient alone, and the bank complements made once outside the 26 banks (260 fewer MOS); about 160 points a microsecond (tune deck cut at 60 us, tt); the clean-clone run of commit cc68791 took 46 minutes, its tune runs 20 to 27 minutes each with eight at once |
| ota bench | common-mode loop at -72.6 to -78.9 dB with no crossing | the 1 F forcing capacitor cannot charge in the pseudo-transient operating point, so the sense pair was off | Newton operating point for that run, checked against the first; 77.0, 77.7 and 75.4 deg at tt, slow_cold and fast_hot |
| thd.py | a 1 mV tone read -319 dB; an off-grid record read -76.8 dB for -92 dB | THD is a ratio, and the window was rounded without a check | the fundamental is printed and held by a row; an off-grid record stops the script |
| measurement lines | an inverted output passed every edge and passband figure | the lines read the magnitude only | the edge is taken only for a positive low-frequency gain |
| mux bench | op failed with timestep too small at 1.08 V and 1.32 V | a dc sweep's own Newton iteration diverged and the pseudo-transient started from there | the sweeps take gmin and source stepping after each reset |
| every bench | pseudo-transient operating point in 20 ns steps (to halve its time) stopped with timestep too small at the stability bench's first code at tt; 50 ns steps stopped the master bench | the larger step misses the switch and rhigh nodes' fast settling | steps stay at 10 ns, over 5 us instead of 10 us (outputs 15 uV from the 10 us point at fast_hot, op of the steps bench's circuit) |
| comparator bench | operating point of the decision run at 0.25 of vdd failed with timestep too small in mismatch sample 1 of 16 | the pseudo-transient from 0 V led the PSP model to the square root of a negative number (1 - x, x above 1 by 2.5e-9 to 3.7e-8) in four transistors at a Newton trial point, and the NaN reached every node, so each shorter step failed as well (9 ns or 11 ns steps pass) | that run takes gmin and source stepping first, with the pseudo-transient as the fallback; the same in all five decision runs moved the NaN into the transient of sample 7 at 0.5 of vdd; all 16 samples complete, offset sigma 2.39 mV |
| comparator bench | delay_ns read 0 in five of 16 mismatch samples | no delay is timed in a sample whose offset exceeds the 1 mV steps, since the output never makes two right decisions in a row, and the worst delay kept its start value | the bench prints delays_timed, and delay_ns only when a delay was timed |
| tune bench | with the extracted two-port, the search transient of mismatch sample 7 at tt stopped at 82.501 us, 1 ns into a clock edge, with timestep too small at node clk; with Magic's netlist sample 3 stopped at 93.0 us, also at a clock edge | clk was a 100 ohm source into a few fF of gate, a node far stiffer than any real pin, so a clock edge asked for steps below the minimum | every pin of every whole-circuit bench and of the search decks has a 1 pF pad beside its source resistance. Sample 7's own deck of that run with 1 pF added on clk alone ran through (code 12, 116.39 kHz, passband 0.162 dB, 1722 CPU s). The mismatch rows moved to the search bench. The tuning path now comes first in posy_ladder, so seed 7 draws anew, and the whole-circuit tune bench of sample 7 with the pads ran through once outside CI (code 12, 116.538 kHz, 0.1348 dB, 25.2 CPU minutes, schematic blocks with extracted L1 and L3), with the same core bias current as the search bench's sample 7 (4.89654 uA) |
| tune bench | test-mode operating point stopped with timestep too small in mismatch sample 4 at tt, once the wiring estimates had left posy_ota and posy_wave_series | the same operating point converges from a fresh start (747.697 uA) but not after a transient, so it depends on the state that the transient leaves | gmin and source stepping go first for that operating point (optran 0 1 1). On the sample's deck with 1 us of transient before it, the operating point failed with the pseudo-transient alone, with a 2 us supply ramp in it, and with the first Newton iteration skipped, and passed with stepping first at 747.695 uA |
| tune and search benches | read at the deciding clock edge (109.5035 us, slow_cold, search deck run by hand), code_search gave 13, the reset code, against code_master 1 | code_search, code_master and tune_done switch on the same clock edge, so a reading as tune_done rises can catch a bit in transit | each deck takes the time at which tune_done rises and reads both codes one clock period later; the rows code_master_settled and code_master_settled_mismatch hold the bits in which they differ at 0 (that hand run printed 2) |
| posy_search | a warm-up of 8 cycles, as first planned, leaves too little time at slow_cold | the master OTA's outputs sit at vss for up to 2.5 us after master_en rises and then slew at about 130 mV/us; its output common mode settles within 1 mV after 7.14 us at slow_cold (3.70 us at tt, 1.85 us at fast_hot), and vcm 7.96 us after the ramp | 16 warm-up cycles, so that every quantity settles within half of them; the search ends at 109.5 us against 125.5 us with 32 |
| stability.py | a loop of gain 1e5 with five poles at 10 kHz read +118.7 deg, which passed 60 deg; its true margin is -241.3 deg | each margin was wrapped into (-180, 180], a wrap that came with the low-frequency sign check | margin = 180 deg plus the phase unwrapped from the lowest frequency, with no wrap, at every unity crossing; pytest cases with four and five poles |
| stability.py | a resonant loop (DC gain 53.5, poles at 29.9 kHz and 12.0 MHz, a pole pair at 5.88 MHz with damping 0.105) read +78.8 deg; a second (gain 407, poles at 859 Hz and 10.2 MHz, damping 0.051 at 3.02 MHz) read +87.4 deg | at 10 points a decade the excursion above unity lies between two samples | every sampled crossing, every local maximum above 0.5 and every large phase jump is swept again at 200 points a decade over half a decade, and phase_margin refuses a feature with fewer than 150 points a decade around it; both loops now read -47.2 and -34.0 deg, and a coarse sweep of either is refused |
| startup bench | a start-up left on (XMsense's gate at vss) settled the bias at 15.3, 31.8 and 52.1 uA (slow_cold, tt, fast_hot) against 7.4, 10.1 and 14.3 uA, and every row passed; start_us was the later of the ramp's settling and the held copy's release | no row looked at the settled current or at the start-up's own current | start_us is the ramp's settling alone; own rows startup_bias (6 to 15 uA) and startup_kick (0.01 uA at most in the last 10 us); the stuck-on slip is a planted fault |
| startup bench | signoff refused kick_ua (a leakage of a few pA) as a figure without its unit's prefix | signoff's unit check takes a figure far below its limit for a wrong prefix | the bench lists kick_ua in as_printed |
| thd bench | in the clean-clone run of 6b8a2fa the run at slow_cold had not ended after its 30-minute time-out, and the whole run failed; the 3 MHz out-of-band tone of make crossings at slow_cold timed out as well | at slow_cold the default sparse solver spent four fifths of the transient in factoring (82 of 102 s in 40 us against 2.8 of 17 s at tt), and the run shared the machine with make crossings | KLU for the decks that run no .noise (section 3): 231 s at slow_cold |
| steps bench | each code's operating point could not start from the previous code's solution | every ac run overwrites ngspice's solution vector, and Newton iteration on the whole filter did not converge even from an unchanged operating point | not done; the bank levels are read from each ac run's own operating point (option keepopinfo) instead of four more operating points |

## 3. Run time

The whole run's CPU time is set mostly by the search transient of the tune bench, which runs eleven times (three corners and eight mismatch samples). Each change below was tried on its own against the configuration as it stood, with the tune deck cut after the search (127 us) or after the first decision (60 us) at tt, `rusage all` for its counts, and the master bench at tt for its accuracy (balance point and integrator levels at the strobe, codes 11 to 15, against the default charge tolerance: balance at code 14.103).

| Change | Effect on time | Effect on accuracy | Outcome |
|---|---|---|---|
| as it stood: gear, reltol 1e-4, chgtol 0.1 pC, 20 ns step cap | 60 us deck: 7036 time points, 930 rejected, 30446 Newton iterations, 234 s; 127 us deck: 18829 points, 2882 rejected, 738 s | balance 14.106, levels within 0.8 mV of the default | reference |
| itl4 = 30 | 60 us deck: the same counts to the point | none | dropped: the rejected points come from the truncation error, not from Newton failures |
| chgtol 1 pC | 127 us deck: 11008 points, 412 s (44 % less) | balance 14.123; levels at codes 11, 13 and 15 moved by 23 to 27 mV (about 0.7 % of the edge), and the tune deck's first strobe by 34 mV | dropped: the error sits on the small units of the bank and would move the code at another corner |
| reltol 1e-3 | 60 us deck: 4611 points, 131 s (44 % less) | balance 14.124; levels at codes 12, 13 and 15 moved by 19 to 26 mV | dropped, for the same reason |
| trapezoidal integration | 127 us deck: 14818 points, 621 s (16 % less); whole tune at tt 634 s of CPU against 803 s | balance 14.104, levels within 0.9 mV; code and edge unchanged at tt, slow_cold and fast_hot (14, 1 and 29; 115.34, 117.01 and 118.57 kHz) | taken, then dropped: in the clean-clone run of commit 7c69233 the search transient of mismatch sample 8 at tt stopped at 102 us with timestep too small, which gear integration had passed, and the whole run still took 232 CPU minutes with other runs on the machine |
| trapezoidal integration without the step cap | 60 us deck: 8608 time points against 5785 with the cap | not checked | dropped |
| trapezoidal integration with chgtol 1 pC | not timed | balance 14.110, levels moved by up to 25 mV | dropped |
| operating point with the first Newton iteration skipped (optran 1 0 0) | 237 s against 8.3 s | NaN at every node | dropped |
| 3 us pseudo-transient for the operating points of small-signal runs (steps, thd, stability; the tune bench keeps the configured 5 us, with which all its mismatch samples passed in the clean-clone run of commit b6e8947) | steps bench 332 s against 437 s at tt, 431 against 578 at slow_cold, 359 against 514 at fast_hot; stability 260 against 313 s and thd 202 against 225 s at tt | every edge of the steps bench within 0.02 % at the three corners; margins within 0.02 deg; THD, fundamental, tune code, edge and noise unchanged at tt | taken |
| own extracted netlist of posy_wave_series in L1 and L3 (fingers as m copies, shorted dummies dropped) | whole-filter thd at tt 286 to 318 s against 164 to 227 s on the schematic two-port and 330 to 412 s on Magic's netlist, runs paired by start time; two-port alone, 200 us transient: 58.2 s against 37.4 s (schematic) and 83.4 s (Magic) | none: operating point identical to Magic's netlist, ac within 1e-8 | taken; the clean-clone run with it took 294.5 CPU minutes (commit 4b27867) |
| wiring capacitors below 0.1 fF dropped from the own netlist | two-port alone: about 10 s of 58 | 1432 capacitors holding 45.6 fF (0.38 %); passband transfer within 6.5e-5, 2.8 % at 100 MHz | not taken: not exact, and it would need the wave rows and a whole run again |
| series rhigh units of each resistor merged into one device of fitted length | two-port alone: about 13 s of 58 | the 15 inner nodes and their wiring capacitance go, and the 32 contact heads become 2 | not taken: not exact |

| eight whole-circuit mismatch transients of the tune bench | about 160 CPU minutes of the clean-clone run of d7bb9ce | none: the search bench runs the tuning path on transistors with its own mismatch draws, then the whole filter's ac at the found code; whole-circuit sample 7 outside CI and the search bench's sample 7 share the core bias current (4.89654 uA) | taken: search bench 3.2 to 4.4 CPU minutes a sample (signoff sim, 8 samples at tt) |
| master_loop: the levels from each S-parameter run's own operating point (option keepopinfo), Newton iteration and then source stepping | 308 s before, 13 s after at tt; 278 and 20 s at slow_cold (command wall time) | every margin and every level unchanged (levels within 1 uV at slow_cold); source stepping alone diverged to NaN after the previous state's run | taken |
| stability: gmin and source stepping before the 3 us pseudo-transient for every operating point, and the code search's bisection in one ngspice run | 1069 s before, 756 s after at tt (extracted posy_wave_series) | code 12 both; margins 81.50 and 77.30 deg before, 81.53 and 77.31 after, every margin within 0.1 deg; edges of the search's codes within 4 Hz of the pseudo-transient's | taken |
| steps: gmin and source stepping before the 3 us pseudo-transient for the 32 operating points | 598 s before, 462 s after at tt; 529 s after at slow_cold | every edge within 0.0035 %; steps 2.31149 and 2.31159 %, 3.8036 and 3.80349 %; source stepping alone took 33 s a point against 23 s | taken |
| KLU in place of the default sparse solver for the thd, steps, tone_oob and stability runs, which run no .noise | thd at slow_cold, 40 us of its transient: 101.7 s against 11.4 s, of which factoring 82.2 s against 1.2 s, at the same 808 time points and 1614 iterations; whole bench (signoff sim, one corner, CPU): thd 208 s at tt and 231 s at slow_cold, against 529 s at tt and a time-out after 30 minutes at slow_cold in the clean-clone run of 6b8a2fa (beside other runs); steps 184 s at tt and 194 s at slow_cold against 462 and 529 s; stability 520 s at tt and 387 s at slow_cold against 756 s at tt; tone_oob at 3 MHz, slow_cold, 218 s against a time-out in make crossings | thd at tt -100.34 against -100.32 dB, fundamental 0.7924 Vpp both; every step and edge of the steps bench within 0.0001 %; every margin of the stability bench unchanged (81.53 and 77.31 deg at tt, 84.05 and 78.51 at slow_cold) | taken; the tune and search benches keep the default solver, because KLU breaks .noise and saved 6 % on the search transient at tt |
| steps: each code's operating point started from the previous code's solution | not reached | not reached | dropped: every ac run overwrites ngspice's solution vector (section 2) |

Each figure comes from the schematic at tt unless a corner is named, CPU seconds from `time` around one `signoff sim` run beside other runs on the 8 cores, so the times compare only roughly; the counts of points and iterations do not depend on the load.

## 4. Layout

Each failure below was met while drawing posy_wave_series (layout/, `make layout`) or while putting its extracted netlist into the whole filter. The LVS and extraction figures come from `signoff run signoff/posy_wave_series.toml` and `signoff extract`, the whole-filter figures from `signoff sim` at tt.

| Part | Failure | Cause | Fix |
|---|---|---|---|
| posy_bank | LVS size mismatch on C0 and the upper capacitor | they are drawn as 26 and 25 pieces of the unit array, and one plate of the same capacitance differs from its pieces by 1.07 % in area, beyond the 1 % that LVS allows | the schematic lists the same pieces, 3.253 and 2.083 pF against 3.252 and 2.082 pF as single plates |
| posy_ota | with the loads and CMFB diodes 2 um long and the shift source 1u/1u, KLayout's DRC found two Via2 spacings (V2.b) in the OTA and four in posy_wave_series | the drain stubs of the cascode from below and of the load from above met the gatep and gaten tracks 0.05 um apart, each with its own via | stubs of one net that meet their track closer than the via pitch share the first via, joined on Metal3 at the track; DRC clean, LVS match |
| posy_ota, posy_wave_series | LVS refused the schematic | the schematics carried ideal capacitors as wiring estimates | the estimates on the OTA outputs move to the parents that stay schematic (posy_wave_shunt, posy_master), and the internal ones are dropped against the nodes' own capacitance |
| whole filter | with the extracted two-port in L1 and L3 the search at tt ended on code 14, edge 111.80 kHz, below the 112.03 kHz limit | the drawn pole of B2/A1 at code 13 is 6.8 % longer than the schematic's (1.2605 against 1.18 us): each OTA output couples to the opposite summing node (75.6 fF from b2p to sum2n), and inside each bank the drive plate couples to vg and to the upper plate (64 and 58 fF); the 16 units of each 240 kOhm resistor also bring 15 more contact pairs than the schematic's single device (about 1 %) | the master trim is derived again on the extracted two-port: the steps bench puts 116.7 kHz at code 12.29 at tt (13.52 on the schematic), and trim_length goes from 8.12 to 12.64 um, which balances the master bench at code 12.83 |
| whole filter | Magic's netlist of the two-port doubled the CPU time of the whole-filter benches (thd at tt: 330 against 164 s) | every finger of a transistor is its own instance (542 MOS against 276), and the 320 shorted dummy MIM pieces each bring a node | make extracted reduces the netlist (scripts/reduce_extracted.py): fingers become m copies of one finger and shorted dummies are dropped; the operating point is identical, ac within 1e-8 up to 100 MHz, and thd at tt costs about 1.26 times the schematic's |
| reduce_extracted.py | fingers merged into one device with ng fingers moved the ac response by 4.5e-5 at 1 MHz and 1.6 % at 100 MHz | the kit divides the outer fringe capacitance (cfrw) by ng, so a 40 um by 0.3 um NMOS of four fingers has 75.5 fF of gate capacitance as one device and 87.5 fF as four | m copies of one finger, which match the separate fingers |

## 5. Real-number model

Each failure below was met while building the model (model/, scripts/posy_model.py) at tt unless a corner is named, with `signoff sim signoff/posy_ladder.toml model` or the block decks of scripts/posy_model.py run by hand.

| Part | Failure | Cause | Fix |
|---|---|---|---|
| posy_model.py, two-port runs | Newton iteration met a singular matrix in the operating point of the extracted posy_wave_series | the extracted netlist's floating nets | gmin and source stepping first, the pseudo-transient as the fallback |
| model, OTA pole | the model read 118.75 kHz at tt against 117.66 kHz on transistors | posy_ota's loop-gain crossing in its placement (9.50 MHz) is not the integrator's closed-loop pole | the pole comes from the two-port's own excess phase at 1 MHz beyond the lossy integrator's (5.0 to 5.7 MHz at tt); the crossing is printed as a reference |
| model, master | the first window after the warm-up read about 50 mV lower at slow_cold than a window that follows another | the master's OTA and integrator have not reached their periodic state in the first window | each master run leads with a window that is discarded |
| model, master | the first master run's two codes need not bracket the balance | a guess that lies near a whole code | the guess scales the typical need by the shunt two-port's resistance against typical, and a guess within 0.15 of a whole code takes that neighbour too; the balance is always bracketed, and up to four master runs are made |
| model fault | one unit left out of posy_bank also changed the schematic of the drawn two-port, and signoff refused its extracted netlist to every bench that lists it | posy_wave_series' schematic instantiates posy_bank, so the patch breaks the extracted check of the model bench | the bank's step table has a bench of its own (model_bank, posy_bank alone), which the fault patches |
| model, code-error row (DR-1) | model.code_error_steps read 0.656 at every corner against at most 0.5 | the master removes m Cu/2 with bit 4, while the bank's step from 15 to 16 is 0.157 pF against m Cu = 0.211 pF, so the first decision sat 0.17 of a step below its middle | posy_master switches a 27.0 fF boundary capacitor onto each plate while the trial code is exactly 16, and the model adds boundary_pf from the drawn ratio; 0.4688 at the three corners, the sweep's own floor |

## 6. Search logic and its flow

Each failure below was met while building the logic bench (scripts/logic_bench.py, `signoff sim signoff/posy_ladder.toml logic`) or the flow bench (scripts/flow.py, `signoff sim signoff/posy_ladder.toml flow`).

| Part | Failure | Cause | Fix |
|---|---|---|---|
| posy_search | rst_n's release was not synchronised to clk (R2-13) | the asynchronous release went straight into every flop | a two-flop synchroniser, asserted at once and released on the second rising edge; the search ends on the edge at 111.5 us instead of 109.5 us, and the tune and search decks moved with it |
| logic bench, reset case | with chop left out of the reset, the main bench still passed, and only the Icarus reset test saw it | the reset came 60 edges into the search, while chop was low | the reset comes at edge 66, with chop checked high just before it |
| logic bench | the number of checks changed with the logic's behaviour (128 against 130 with tune_done not cleared by a new start) | two checks were chosen from the logic's own state at the request | the expected state comes from the bench's sequence, one check on each branch |
| logic bench, clock-stop case | with its expectation edited, the check's message printed the unedited value (158.25 against 158.25 us) | the check and its message used separate expressions | one variable serves both |
| logic bench, Verilator | the first compilation stopped on WIDTHEXPAND warnings | a 5-bit reset code passed where an int was expected | the constant is an int |
| model parameter file | a header line in tests/cases/model_tt.params made every model module read no parameter | the model's reader stops at the first line that is not a name, an index and a value | the bench copies the file without its header for each run |
| flow.py, routing violations | a broken last "Number of violations" line was read as an earlier iteration's count (18) | the pattern skipped lines that it could not read | the script reads the last count only and checks it against the router's DRC report |
| flow.py, figures | INF and nan were taken as slacks | float() reads them | non-finite figures fail the bench |
| posy_search flow at a 1 ns period (a scratch test of the bench, not the design) | hold at the fast corner missed by 0.011 ns | the flow's setup repair took the hold margin | none needed at the design's 1000 ns period, where hold slack is 0.114 ns at the fast corner |

## 7. Records

Each failure below was met while writing the record benches of `make records` (records/posy_records.toml, scripts/records.py).

| Part | Failure | Cause | Fix |
|---|---|---|---|
| noise_wide.sp | .noise saved no vector | a save list restricts the vectors, and .noise then saves nothing | save all before .noise |
| noise_wide.sp | the second corner's noise plot had no noise1 | ngspice does not number the noise plots from 1 again after some plots are destroyed | destroy all before each .noise |
| rejection.sp | h[0] stopped the deck | ac lin 1 gives scalars | the single-frequency runs read the scalar |
| records.py | the search-under-tone record named the commit at which it ended, not the one it ran at | the commit was read when the run's summary was written | the commit is read when a run starts |

