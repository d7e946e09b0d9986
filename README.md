# posy-ladder

posy-ladder is a self-tuned continuous-time anti-aliasing filter for IHP SG13G2. It is a third-order 0.5 dB Chebyshev lowpass with a 100 kHz ripple edge (-3 dB at 116.7 kHz), realised as a wave active filter, and it runs from 1.08 to 1.32 V on sg13_lv devices from 0 to 70 C. It is placed in front of the ADC of a wearable bio-impedance and ECG chip.

The doubly terminated ladder (series L1, shunt C2, series L3) becomes three wave two-ports. Each two-port holds two fully differential OTAs, rhigh resistors and cap_cmim banks, so the ladder's low sensitivity to component values survives. After power-up an on-chip master balances the current of an rhigh resistor against the charge of a switched bank at the 1 MHz clock, and a 5-bit successive search sets the same code in the master and in all 24 filter banks.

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
| posy_wave_series | series-L wave two-port, R_L 240 kOhm, damping R_s of R/20 on each capacitive input |
| posy_wave_shunt | shunt-C wave two-port, R_C 165 kOhm, capacitive inputs cross-coupled |
| posy_master | R_m against a switched posy_bank, half-unit subtraction, chopper, phase generator (phase 1 held during reset), power-down |
| posy_comparator | clocked StrongARM with SR latch |
| posy_bias | constant-gm beta multiplier (rppd) with start-up, eight 10 uA outputs, vcm divider |
| posy_mux | transmission-gate test mux with a series resistor to the pad, each path decoded from both selects |
| posy_ladder | top level with the code mux, the code complements and the logic |
| posy_search | SAR sequencer: 32 warm-up cycles, then 18 cycles a bit |

## 2. Results

### 2.1 This revision

The table below is the spec table of a whole `signoff run signoff/posy_ladder.toml` made by .ci/run in a clean clone of commit b6e8947 beside ../shared, with an empty HOME. It ended SIGNOFF OPEN (every failed item listed in signoff/pending) in 36 minutes on 8 cores, with 233.5 CPU minutes (user 233.0, system 0.5, from bash's time). Every figure comes from the schematic, simulated on transistors with the kit's models; nothing comes from a model or a layout. The mismatch run is eight fixed-seed samples at tt, and the start-up fault (tests/faults/startup_gate_at_vss.patch) was caught in the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency after the on-chip search, typical corner | at least 112.03, at most 121.37 | 115.34 | kHz | tt | 115.34 | 115.34 | met on the schematic |
| -3 dB frequency after the on-chip search, every corner | at least 112.03, at most 121.37 | 118.57 | kHz | fast_hot | 115.34 | 118.57 | met on the schematic |
| -3 dB frequency after the on-chip search, mismatch run | at least 112.03, at most 121.37 | 118.05 | kHz | tt sample 2 | 117.69 | 118.05 | met on the schematic |
| largest deviation from the prototype scaled to the measured edge, up to 0.8 of the ripple edge, mismatch run | at most 0.4 | 0.20363 | dB | tt sample 6 | 0.065291 | 0.20363 | met on the schematic |
| differential output noise from .noise, 100 Hz to 200 kHz | at most 120 | 112.02 | uVrms | slow_cold | 103.27 | 112.02 | met on the schematic |
| 0.283 Vrms full scale over the output noise | at least 75 | 68.05 | dB | slow_cold | 68.05 | 68.757 | missed on the schematic (stretch) |
| supply power with the master idle | at most 1.2 | 0.90947 | mW | tt | 0.90947 | 0.90947 | met on the schematic |
| THD, 0.8 Vpp differential at 10 kHz, drawn two-port in the filter | at most -60 | -97.89 | dB | fast_hot | -99.98 | -97.89 | met on the schematic |
| THD, 0.8 Vpp differential at 10 kHz | at most -70 | -97.89 | dB | fast_hot | -99.98 | -97.89 | met on the schematic (stretch) |
| smallest -3 dB frequency step between forced codes | at least 1 | 2.3815 | % | tt | 2.3815 | 2.4411 | met on the schematic |
| largest -3 dB frequency step between forced codes | at most 4 | 3.7369 | % | tt | 3.7056 | 3.7369 | met on the schematic |
| worst differential phase margin of each OTA placement and each loop between two-ports, in the whole filter, at the searched code and codes 0 and 31 | at least 60 | 75.04 | deg | fast_hot | 75.04 | 83.86 | met on the schematic |
| worst common-mode phase margin of each OTA placement, in the whole filter, at the searched code and codes 0 and 31 | at least 45 | 75.64 | deg | fast_hot | 75.64 | 78.34 | met on the schematic |
| bias settled within 5 % after the supply ramp ends | at most 20 | 0.48664 | us | slow_cold ramp_us=1 | 0.33099 | 0.48664 | met on the schematic |
| model against transistors, -3 dB frequency after the search | at most 2 |  | % |  |  |  | not measured |
| self-checking bench around the model, Icarus and Verilator | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| routing violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| tune_done high and master_en low after the search | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| searched code, at least one code of the bank spare at each end | at least 1, at most 30 | 1 |  | slow_cold | 1 | 29 | met on the schematic |
| searched code, at least one code of the bank spare at each end, mismatch run | at least 1, at most 30 | 13 |  | tt sample 1 | 13 | 13 | met on the schematic |
| code lines and their complements at the banks against code_search after the search, normal mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| bank gate levels at the test-mode operating point against the searched code | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| supply current at the test-mode operating point, so that a bias resting at zero current fails | at least 300 | 530.09 | uA | slow_cold | 530.09 | 1098.7 | met on the schematic |
| bank gate levels against the forced code, codes 0, 10, 21 and 31 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| forced codes whose -3 dB frequency could not be measured | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| bisection steps whose -3 dB frequency could not be measured | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| differential fundamental at the output of the THD run, 0.8 Vpp in at 10 kHz | at least 0.76, at most 0.84 | 0.791 | Vpp | fast_hot | 0.791 | 0.7936 | met on the schematic |
| largest output common-mode error of the six filter OTAs from 20 us after the ramp to the end of the search | at most 50 | 2.8683 | mV | slow_cold | 1.7437 | 2.8683 | met on the schematic |
| atest against intp during the last bit, mux_sel 01, largest error of four one-period averages over the swing | at most 10 | 0.49676 | % | slow_cold | 0.12108 | 0.49676 | met on the schematic |
| atest against B1 of L1 with a 100 kHz tone, mux_sel 10, rms error over the swing | at most 10 | 3.251 | % | slow_cold | 2.1443 | 3.251 | met on the schematic |
| bias settled within 5 % after release from zero current on a steady supply | at most 20 | 0.48664 | us | slow_cold | 0.33105 | 0.48664 | met on the schematic |
| largest supply current of a copy without start-up in 40 us after release from zero current, vcm divider included (a live copy draws about 96 uA) | at most 10 | 3.241 | uA | slow_cold | 3.241 | 3.241 | met on the schematic |
| worst differential phase margin of the master OTA, reset on and off, phase 1 and 2, codes 0 and 31, chopper straight and crossed | at least 60 | 82.39 | deg | slow_cold | 82.39 | 91.95 | met on the schematic |
| worst common-mode phase margin of the master OTA in the same states | at least 45 | 81.86 | deg | fast_hot | 81.86 | 84.52 | met on the schematic |

The searched codes of that run are 14 at tt, 1 at slow_cold, 29 at fast_hot and 13 in every mismatch sample. The 233.5 CPU minutes are above the 200 that a 2-core CI machine needs to stay within its 120 minutes. Since that run, the steps, thd and stability benches find their small-signal operating points by a 3 us pseudo-transient instead of 5 us, which moved every edge of the steps bench by 0.02 % at most and every margin by 0.02 deg at most (signoff sim at the three corners); the tune bench is unchanged. doc/failures.md, section 3, keeps each attempt to cut the run time (R2-10): the clean-clone run of commit 7c69233 took 232.2 CPU minutes with other runs on the machine, and ended SIGNOFF FAIL because its search transient, then on trapezoidal integration, stopped in mismatch sample 8, which gear integration, restored since, had passed.

### 2.2 Crossings

`make crossings` ran each block's shortest bench at the crossings of the corners, the whole tune run at the rounding case of DR-1 and two out-of-band bursts, outside CI (doc/crossings.md, run of commit b665b20, schematic; its tune run had the search on trapezoidal integration, since dropped). Every block bench ran to its end at every crossing. The only missed rows are startup_needed at the three crossings other than slow_cold, where leakage lifts a core without start-up out of zero current as it does at tt and fast_hot (the row is held at slow_cold for that reason), and the stretch row of the dynamic range. At the rounding case (rhigh bcs with cap_cmim wcs, 27 C) the search ended on code 19 with the edge at 118.35 kHz, 1.4 % above 116.7 kHz. A 0.8 Vpp differential tone at slow_cold (code 1) leaves -59.0 dB at the output at 1 MHz and -75.4 dB at 3 MHz, every wave node stays at least 344 mV from the rails, and the output is back within 2 mV at most 10.3 us after the burst.

## 3. Use

The project needs the `signoff` sign-off tool, ngspice 45 with Verilator and vlnggen, Yosys, OpenSTA and the ihp-sg13g2 kit under PDK_ROOT. `signoff run` judges every row of the specification over the corners and the mismatch run, and its last line is the verdict: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands do all the work, as root in a fresh shell. Each first installs the Debian packages that are missing (make, patch, g++ for vlnggen, python3-numpy, python3-pytest) and calls Debian's python3.

| Command | What it does |
|---|---|
| `make tune` | the whole filter on transistors at the typical corner: power-up, on-chip search, then ac and noise in test mode at the found code. It states its duration (about 15 to 20 minutes) and ends with a summary of the code, the -3 dB frequency, the noise, the power and the run time |
| `make check` | builds the logic library and its power figure, runs the tests of the measurement routines, then `signoff run signoff/posy_ladder.toml` |

.ci/run installs the same packages, calls `make check` under bash's `time`, which prints the wall and CPU time of the whole run, and prints signoff/pending. `make crossings` runs the block benches at the crossings of the corners and writes doc/crossings.md; it is not part of CI.

The clean-clone run of commit b6e8947 took 36 minutes on 8 cores and 233.5 CPU minutes, above the 200 CPU minutes that a 2-core CI machine needs to stay within 120 minutes. The clean-clone run of commit 06f38d9 (.ci/run beside ../shared with an empty HOME, schematic) ended SIGNOFF OPEN with exit 0 in 31.9 minutes on 8 cores and 219.2 CPU minutes (user 218.8, system 0.4), still above 200. The attempts to cut the search transient are in doc/failures.md, section 3, and R2-10 stays open.

## 4. Ports

The ports of posy_ladder are listed below. Digital levels are vss and vdd.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog in | full scale 0.8 Vpp differential, common mode vcm |
| outp, outn | analog out | to the ADC, 2 pF per side |
| vcm | analog out | vdd/2 |
| clk | in | 1 MHz reference |
| rst_n | in | reset, active low |
| tune_start | in | a rising edge starts a search, also at power-up and during a search |
| tune_done | out | falls when a search starts, rises with the new code after the master has powered down |
| test_mode | in | high: the filter banks take code_force |
| code_force0..4 | in | code forced in test mode |
| code_search0..4 | out | searched code, readable in either mode |
| mux_sel0, mux_sel1 | in | 00 off, 01 master integrator (intp), 10 B1 of L1 (positive side), 11 off |
| atest | analog out | test pad |

A search runs as follows. rst_n is released first, with the supply up, and a rising edge of tune_start is taken after two clock cycles of synchronisation. The search then takes 32 warm-up cycles and 18 cycles a bit (reset, 16 cycles of integration, decision), about 125 us at 1 MHz, after which master_en falls and tune_done rises with the new code. rst_n's release is not yet synchronised to clk.

The master trim (trim_length in posy_master) is a design constant. It was set at typical from the master bench's balance point and the steps bench's code at 116.7 kHz, so that the search lands on the code nearest 116.7 kHz with the decision at mid-step (balance at code 14.06 with 8.12 um, against 13.52 needed at tt).

## 5. Benches

Every bench is a plain ngspice deck in benches/, except stability, which is a command (scripts/stability.py) because it inserts its ports into copies of the OTA and two-port netlists. It breaks each OTA output with a series port and puts a shunt port on each output pin; one S-parameter run a code for each two-port (8 ports, one operating point) gives the port admittances, from which Tian's voltage and current injections are solved, differential and common mode, with every other loop closed. At tt (signoff sim) it gave the same margin, to 0.1 deg, on each of the 36 loops as 72 separate injection runs of ac, which took four times as long.

The bench lists posy_ota and posy_wave_series as its cells, so signoff hands the script the extracted, flat posy_wave_series of L1 and L3 while the cell has a layout, and the schematic otherwise. In the flat netlist no OTA instance is left to swap, so each output net is broken in place. An element with a node on the output net and another on a net of the same OTA instance (xota1_gatep, xota1_nbias, xota1_zp) goes to the driver side of the break, which takes the output stage, the sinks, the off switch and the Miller capacitor, as in the schematic probe. Elements on the sense net (xota1_cms) stay on the pin, with the two-port's resistors and banks and the wiring capacitance to other nets. An output with nothing of its OTA on it fails the bench.

The time of each run is given below, from the clean-clone run of section 2 (wall time of each run, one run of ngspice a core, eight at once on 8 cores).

| Bench | Runs | Time per run | What it does |
|---|---|---|---|
| tune | 3 corners and 8 mismatch samples | 20 to 27 min | supply ramp, reset, tune_start at the end of the ramp, whole-circuit search with the logic live, idle power, test pad checks, then test mode at the found code: ac, noise |
| stability | 3 corners | 4.8 to 5.8 min | loop gain of all six filter OTAs inside the whole filter, from S-parameter ports and Tian's injections, differential and common mode, at the searched code and codes 0 and 31, with the pad on B1 of L1 |
| steps | 3 corners | 9.8 to 11.1 min | ac at the 32 forced codes |
| thd | 3 corners | 4.4 to 4.6 min | 5-step ac bisection of the code, then 300 us of a 10 kHz, 0.8 Vpp tone; scripts/thd.py takes the FFT of the last two periods |
| startup | 3 corners, ramps of 1 us and 1 ms | under 2 min | posy_bias after a ramp, plus two copies released from zero current on a steady supply, one without its start-up |
| master_loop | 3 corners | about 1 min | loop gain of the master OTA in every static state from S-parameter ports (scripts/master_stability.py) |

The block benches (ota, bank, wave, comparator, mux, master) are in the same configuration for `signoff sim`; `signoff run` does not run them, since no row uses them. The whole `signoff run` of section 2 took 46 minutes on 8 cores, beyond the 30-minute aim, mostly in the eleven tune transients, which run about 125 us of the master's switching each (about 160 time points a microsecond). An earlier try with the trtol that ngspice sets for XSPICE circuits and 10 us pseudo-transients ran past its 40-minute time-out in every tune run, and failed CI after 90 minutes (doc/failures.md).

## 6. Notes

- The logic's supply power is not in the transistor current, since d_cosim draws none. tune.power_mw adds the logic's power at 1 MHz from the typical Liberty of sg13g2_stdcell (build/logic/power.spice, made by scripts/logic_power.tcl from the Yosys netlist), and tune.power_analog_mw is the transistor part alone.
- ngspice has no periodic noise analysis. tune.noise_uvrms is .noise at the operating point in test mode with the master idle, so the noise of the clocked master is not in it.
- The logic runs in a Verilator library made by vlnggen (build/cosim), because an Icarus VVP cannot restart when ngspice rebuilds d_cosim at the next analysis. Its outputs read 0 at every operating point, so test mode takes the code through the kit muxes in posy_ladder.
- Every operating point is found by a pseudo-transient of 5 us in 10 ns steps (3 us for the small-signal runs of the steps, thd and stability benches) (optran in the configuration's spice init), because gmin and source stepping fail on the whole filter at slow_cold; at fast_hot its outputs sit 15 uV from those of a 10 us run. The pseudo-transient reads each source at t = 0, so the tune bench flattens its ramped sources before the test-mode analyses.
- The XSPICE bridges and the logic make ngspice cut its truncation-error factor trtol from 7 to 1 in every run of the whole filter, which doubled the time points; the configuration sets xtrtol = 7. The search transient also takes a charge tolerance of 0.1 pC against the default 0.01 pC: on the master bench at tt this moved the balance point from code 12.098 to 12.101 and each integrator level at the strobe by 1.3 mV at most (codes 11 to 15), at about 40 % fewer time points (tune deck cut at 6 us, tt: 881 against 1551).
- The master's trim (trim_length in posy_master) was set once at typical from the whole filter, so that the search lands on the code nearest 116.7 kHz there.
- The resistors of the two-ports are single rhigh instances in the schematic, each of the length of its 15 kOhm units in series; the layout draws them as units.
- layout/ holds the KLayout scripts of posy_ota, posy_bank and posy_wave_series (run each with `klayout -zz -r` and KLAYOUT_PATH at the kit's klayout folder; the two-port reads the other two from build/gds/). They are not in CI yet: they match schematics that list the bank's C0 and upper capacitor as their array pieces and carry no wiring estimates, which this revision's cells do not yet do (signoff/pending, drawn_two_port).
- signoff/posy_wave_series.toml simulates the two-port on its own netlist, build/extracted/posy_wave_series.reduced.spice, which `make extracted` writes from Magic's netlist with scripts/reduce_extracted.py. The fingers of each transistor become m copies of one finger (542 MOS instances down to 276), and the shorted dummies are dropped (320 MIM pieces and 4 MOS). Every MIM piece, rhigh unit, wiring capacitor and floating-net tie stays. The fingers are not merged into one device with ng fingers, because the kit divides the outer fringe capacitance (cfrw) by ng, which took 12 fF off the gate of a four-finger NMOS of 40 um by 0.3 um.
