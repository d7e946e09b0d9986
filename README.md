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
| posy_wave_series | series-L wave two-port, R_L 240 kOhm, damping R_s of R/20 on each capacitive input; drawn by script, and simulated extracted in L1 and L3 (section 6) |
| posy_wave_shunt | shunt-C wave two-port, R_C 165 kOhm, capacitive inputs cross-coupled |
| posy_master | R_m against a switched posy_bank, half-unit subtraction, boundary capacitor at trial code 16, chopper, phase generator (phase 1 held during reset), power-down |
| posy_comparator | clocked StrongARM with SR latch |
| posy_bias | constant-gm beta multiplier (rppd) with start-up, eight 10 uA outputs, vcm divider |
| posy_mux | transmission-gate test mux with a series resistor to the pad, each path decoded from both selects |
| posy_tuning | tuning path: posy_bias, posy_master, posy_comparator, posy_mux, the logic and its output buffers |
| posy_ladder | top level: the tuning path first, then the three two-ports, the code mux and the code complements |
| posy_search | SAR sequencer: 16 warm-up cycles, then 18 cycles a bit |

## 2. Results

### 2.1 This revision

The table below is the spec table of the whole `signoff run signoff/posy_ladder.toml` made by .ci/run in a clean clone of commit 4cc45bf beside ../shared, with an empty HOME. It ended SIGNOFF OPEN, with every failed item listed in signoff/pending (the logic bench and the flow, not built in this revision), and `signoff run signoff/posy_wave_series.toml` in the same run ended SIGNOFF PASS (section 6). L1 and L3 simulate the extracted posy_wave_series (capacitance-only extraction of the drawn layout, section 6); C2, the master and every other block are schematic, simulated on transistors with the kit's models. signoff labels each row "met on the schematic" because the configuration is of kind models. The model_agreement row compares the real-number model (section 8) with these transistor figures. The mismatch run is eight fixed-seed samples at tt on the search bench, and the three planted faults (start-up held off, start-up left on, a bank unit left out) were caught in the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency after the on-chip search, typical corner | at least 112.03, at most 121.37 | 117.66 | kHz | tt | 117.66 | 117.66 | met on the schematic |
| -3 dB frequency after the on-chip search, every corner | at least 112.03, at most 121.37 | 113.35 | kHz | slow_cold | 113.35 | 118.77 | met on the schematic |
| -3 dB frequency after the on-chip search, mismatch run | at least 112.03, at most 121.37 | 116.26 | kHz | tt sample 4 | 116.26 | 116.75 | met on the schematic |
| largest deviation from the prototype scaled to the measured edge, up to 0.8 of the ripple edge, mismatch run | at most 0.4 | 0.1984 | dB | tt sample 6 | 0.0731 | 0.1984 | met on the schematic |
| differential output noise from .noise, 100 Hz to 200 kHz | at most 120 | 111.06 | uVrms | slow_cold | 103.43 | 111.06 | met on the schematic |
| 0.283 Vrms full scale over the output noise | at least 75 | 68.124 | dB | slow_cold | 68.124 | 68.743 | missed on the schematic (stretch) |
| supply power with the master idle | at most 1.2 | 0.90935 | mW | tt | 0.90935 | 0.90935 | met on the schematic |
| THD, 0.8 Vpp differential at 10 kHz, drawn two-port in the filter | at most -60 | -97.94 | dB | fast_hot | -100.39 | -97.94 | met on the schematic |
| THD, 0.8 Vpp differential at 10 kHz | at most -70 | -97.94 | dB | fast_hot | -100.39 | -97.94 | met on the schematic (stretch) |
| smallest -3 dB frequency step between forced codes | at least 1 | 2.2216 | % | fast_hot | 2.2216 | 2.3386 | met on the schematic |
| largest -3 dB frequency step between forced codes | at most 4 | 3.8389 | % | fast_hot | 3.8035 | 3.8389 | met on the schematic |
| worst differential phase margin of each OTA placement and each loop between two-ports, in the whole filter, at the searched code and codes 0 and 31 | at least 60 | 75.2 | deg | fast_hot | 75.2 | 84.05 | met on the schematic |
| worst common-mode phase margin of each OTA placement, in the whole filter, at the searched code and codes 0 and 31 | at least 45 | 75.64 | deg | fast_hot | 75.64 | 78.51 | met on the schematic |
| bias settled within 5 % after the supply ramp ends | at most 20 | 0.27577 | us | slow_cold ramp_us=1 | 0 | 0.27577 | met on the schematic |
| model against transistors, -3 dB frequency after the search | at most 2 | -0.16097 | % | tt | -0.54692 | -0.16097 | met on the schematic |
| self-checking bench around the model, Icarus and Verilator | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| routing violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| tune_done high and master_en low after the search | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| searched code, at least one code of the bank spare at each end | at least 1, at most 30 | 1 |  | slow_cold | 1 | 28 | met on the schematic |
| searched code, at least one code of the bank spare at each end, mismatch run | at least 1, at most 30 | 12 |  | tt sample 1 | 12 | 12 | met on the schematic |
| tune_done high and master_en low after the search of the tuning path alone, mismatch run | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| bits in which code_search and code_master differ one clock period after tune_done rises | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| bits in which code_search and code_master differ one clock period after tune_done rises, tuning path alone, mismatch run | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| bank gate levels at the test-mode operating point against the code that the tuning path found, mismatch run | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| code lines and their complements at the banks against code_search after the search, normal mode | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| bank gate levels at the test-mode operating point against the searched code | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| supply current at the test-mode operating point, so that a bias resting at zero current fails | at least 300 | 530.09 | uA | slow_cold | 530.09 | 1098.7 | met on the schematic |
| bank gate levels against the forced code, every code from 0 to 31 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| forced codes whose -3 dB frequency could not be measured | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| bisection steps whose -3 dB frequency could not be measured | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| differential fundamental at the output of the THD run, 0.8 Vpp in at 10 kHz | at least 0.76, at most 0.84 | 0.7907 | Vpp | fast_hot | 0.7907 | 0.7932 | met on the schematic |
| largest output common-mode error of the six filter OTAs from 20 us after the ramp to the end of the search | at most 50 | 2.6098 | mV | slow_cold | 1.096 | 2.6098 | met on the schematic |
| atest against intp during the last bit, mux_sel 01, largest error of four one-period averages over the swing | at most 10 | 0.46311 | % | slow_cold | 0.055944 | 0.46311 | met on the schematic |
| atest against B1 of L1 with a 100 kHz tone, mux_sel 10, rms error over the swing | at most 10 | 3.1602 | % | slow_cold | 2.1633 | 3.1602 | met on the schematic |
| bias settled within 5 % after release from zero current on a steady supply | at most 20 | 0.48664 | us | slow_cold | 0.33105 | 0.48664 | met on the schematic |
| largest supply current of a copy without start-up in 40 us after release from zero current, vcm divider included (a live copy draws about 96 uA); only slow_cold tests the need for a start-up | at most 10 | 3.241 | uA | slow_cold | 3.241 | 3.241 | met on the schematic |
| bias output current 40 us after a 1 us supply ramp, within the band of the three corners, so that a start-up left on fails | at least 6, at most 15 | 14.315 | uA | fast_hot | 7.3797 | 14.315 | met on the schematic |
| largest current through the start-up's kick device in the last 10 us of the 40 us after the ramp, ramped and released copies (1.8 to 10.4 uA with the start-up left on) | at most 0.01 | 9.7638e-07 | uA | fast_hot | 4.5289e-12 | 9.7638e-07 | met on the schematic |
| worst differential phase margin of the master OTA, reset on and off, phase 1 and 2, codes 0 and 31, chopper straight and crossed | at least 60 | 82.38 | deg | slow_cold | 82.38 | 91.91 | met on the schematic |
| worst common-mode phase margin of the master OTA in the same states | at least 45 | 81.91 | deg | fast_hot | 81.91 | 84.55 | met on the schematic |
| model's search against the need swept over every code, largest distance of the found code's bank capacitance from the need, in steps of the bank around the need | at most 0.5 | 0.4688 |  | tt | 0.4688 | 0.4688 | met on the schematic |
| smallest step of the schematic bank between neighbouring codes, posy_bank alone | at least 1 | 2.5423 | % | tt | 2.5423 | 2.5425 | met on the schematic |
| largest step of the schematic bank between neighbouring codes, posy_bank alone | at most 4 | 3.9481 | % | slow_cold | 3.9477 | 3.9481 | met on the schematic |

The search bench and the whole-circuit tune bench found the same code at each corner: 12 at tt, 1 at slow_cold and 28 at fast_hot (search.code and tune.code), with the same edges (117.662, 113.351 and 118.774 kHz). Every mismatch sample ended on code 12, with edges of 116.26 to 116.75 kHz and passband deviations of 0.073 to 0.198 dB. The core bias current printed by the two decks of each sample agrees to the last digit (4.89654 uA in sample 7, 4.90567 to 5.21268 uA over the eight), which shows that the tuning path takes the same mismatch draws in both decks. The model found the transistors' code at every corner, with its edge 0.16 % (tt), 0.26 % (slow_cold) and 0.55 % (fast_hot) below theirs, and the master's fractional balance of the block run (12.831, 1.053 and 28.415) equal in the model to four digits.

The whole .ci/run took 32.9 minutes on 8 cores and 154.7 CPU minutes (user 154.1, system 0.6, from bash's time), while two other simulation jobs shared the machine; they are not counted in these figures, though they slow the run. Section 5 gives each bench's CPU time against its cap.

### 2.2 Crossings

`make crossings` at commit 4cc45bf (doc/crossings.md, outside CI) ran each block's bench at four crossings of the corners, the search bench at all five and the whole tune bench at the rounding case of DR-1 (rhigh bcs with cap_cmim wcs, 27 C), with two out-of-band bursts at slow_cold, all schematic with L1 and L3 extracted. The search ended within 4 % of 116.7 kHz at every crossing, on codes 1 to 28: 113.92 kHz (-2.38 %) at fast_cold_slow_passives, 118.57 kHz (+1.60 %) at fast_hot_low, 118.50 kHz (+1.54 %) at slow_hot_fast_passives and 119.50 kHz (+2.40 %, code 18) at the rounding case, where the whole tune bench found the same code and edge. The rounding case read +1.4 % in the run of b665b20, before the drawn two-port and the new trim. The rows missed are startup_needed at the three crossings other than slow_cold, where leakage alone lifts a core without start-up out of zero current (the row is held at slow_cold for that reason), and the stretch row of the dynamic range. The master block bench stopped with timestep too small at vcm in one of its transients at fast_cold_slow_passives (doc/failures.md, section 1). A 0.8 Vpp differential tone at slow_cold (code 1) leaves -59.0 dB at the output at 1 MHz and -73.5 dB at 3 MHz, every wave node stays at least 348 mV from the rails, and the output is back within 2 mV at most 10.6 us after the burst.

## 3. Use

The project needs the `signoff` sign-off tool, ngspice 45 with Verilator and vlnggen, Yosys, OpenSTA, KLayout, Magic, Netgen and the ihp-sg13g2 kit under PDK_ROOT. `signoff run` judges every row of the specification over the corners and the mismatch run, and its last line is the verdict: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands do all the work, as root in a fresh shell. Each first installs the Debian packages that are missing (make, patch, g++ for vlnggen, python3-numpy, python3-pytest) and calls Debian's python3.

| Command | What it does |
|---|---|
| `make tune` | the whole filter on transistors at the typical corner: power-up, on-chip search, then ac and noise in test mode at the found code. It states its duration (about 20 minutes) and ends with a summary of the code, the -3 dB frequency, the noise, the power and the run time |
| `make check` | builds the logic library and its power figure, draws the layouts and reduces the two-port's extracted netlist, runs the tests of the scripts, then `signoff run` on signoff/posy_ladder.toml and signoff/posy_wave_series.toml, and fails if either ends SIGNOFF FAIL |

.ci/run installs the same packages, calls `make check` under bash's `time`, which prints the wall and CPU time of the whole run, and prints signoff/pending. `make crossings` runs the block benches at the crossings of the corners and writes doc/crossings.md; it is not part of CI.

The clean-clone run of section 2.1 took 32.9 minutes on 8 cores and 154.7 CPU minutes, within the 200 CPU minutes that let a 2-core CI machine finish inside its 120 minutes (R2-10, R3-5). The clean-clone runs of 4b27867 and d7bb9ce had taken 294.5 and 357 CPU minutes; the search bench in place of the eight whole-circuit mismatch transients, cheaper operating points and KLU brought it down (doc/failures.md, section 3).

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

A search runs as follows. rst_n is released first, with the supply up, and a rising edge of tune_start is taken after two clock cycles of synchronisation. The search then takes 16 warm-up cycles and 18 cycles a bit (reset, 16 cycles of integration, decision), about 109 us at 1 MHz, after which master_en falls and tune_done rises with the new code. code_search, code_master and tune_done change on the same clock edge, so a tester reads the code one clock period after tune_done rises. rst_n's release is not yet synchronised to clk.

The warm-up covers the start-up of the master OTA, which is powered down between searches. The table below gives the time after master_en rises until each quantity stays within 1 mV of its settled value, and for the filter OTAs and the bias the time after the supply ramp ends (whole circuit on transistors, 34 us transient of the tune bench's sequence run by hand with the sign-off models at each corner, schematic blocks and extracted L1 and L3, 32 warm-up cycles). The master OTA's outputs sit at vss for up to 2.5 us after enable and then slew at about 130 mV/us, so slow_cold is the longest. Every quantity settles within half of the 16 warm-up cycles (8 us), and the comparator's latch nodes are precharged at the end of the ramp.

| Quantity | tt | slow_cold | fast_hot |
|---|---|---|---|
| master OTA output common mode, from master_en | 3.70 us | 7.14 us | 1.85 us |
| master OTA output difference, from master_en | 3.44 us | 7.08 us | 1.67 us |
| integrator output difference, from master_en | 3.34 us | 6.61 us | 1.61 us |
| reference taps refp - refn, from master_en | 0.11 us | 0.23 us | 0.07 us |
| filter OTA output common mode, worst of six, from the ramp end | 2.58 us | 3.09 us | 2.51 us |
| bias core current within 1 %, from the ramp end | 2.66 us | 2.67 us | 2.63 us |
| vcm, from the ramp end | 5.68 us | 7.96 us | 3.19 us |

The master trim (trim_length in posy_master) is a design constant. It was set at typical from the master bench's balance point and the steps bench's code at 116.7 kHz, so that the search lands on the code nearest 116.7 kHz with the decision at mid-step (balance at code 14.06 with 8.12 um, against 13.52 needed at tt).

## 5. Benches

Every bench is a plain ngspice deck in benches/, except search and stability, which are commands (scripts/search.py and scripts/stability.py). stability inserts its ports into copies of the OTA and two-port netlists. It breaks each OTA output with a series port and puts a shunt port on each output pin; one S-parameter run a code for each two-port (8 ports, one operating point) gives the port admittances, from which Tian's voltage and current injections are solved, differential and common mode, with every other loop closed. At tt (signoff sim) it gave the same margin, to 0.1 deg, on each of the 36 loops as 72 separate injection runs of ac, which took four times as long.

The bench lists posy_ota and posy_wave_series as its cells, so signoff hands the script the extracted, flat posy_wave_series of L1 and L3 while the cell has a layout, and the schematic otherwise. In the flat netlist no OTA instance is left to swap, so each output net is broken in place. An element with a node on the output net and another on a net of the same OTA instance (xota1_gatep, xota1_nbias, xota1_zp) goes to the driver side of the break, which takes the output stage, the sinks, the off switch and the Miller capacitor, as in the schematic probe. Elements on the sense net (xota1_cms) stay on the pin, with the two-port's resistors and banks and the wiring capacitance to other nets. An output with nothing of its OTA on it fails the bench.

The search bench carries the mismatch run. The filter's banks take code_search only when a search ends, so the filter has no part in the search, and the whole-circuit transient is not needed to find the code. scripts/search.py first runs the on-chip search of posy_tuning alone on transistors, with the clock, reset, tune_start and mux_sel sequence of the tune bench, pads on every pin, the mux's wave input tied to vcm, and each filter bias output loaded by the enable switch and input diode of an OTA. It reads code_search and code_master one clock period after tune_done rises. It then runs the whole posy_ladder in test mode at that code: the operating point with the bank gate levels checked against the code, and ac for the edge and the passband deviation, with the measurement lines of the tune bench. Both decks instantiate posy_tuning first, as posy_ladder does, and the kit draws its mismatch in instance order under one seed, so the tuning path's devices take the same draws in both decks and in the whole circuit. Each deck prints the core current of posy_bias (bias_ua, bias_ac_ua), which shows it. The command tells a mismatch sample from a corner by SIGNOFF_SEED, which signoff sets for a sample only. The model's agreement is compared at the corners only, where SIGNOFF_SEED is unset, since no row reads it at a sample.

The CPU time of each bench in the clean-clone run of section 2.1 is given below against its cap, the share of the 200 CPU minutes set for it. scripts/cpu_by_bench.py read it from /proc twice a second during that run, charging each process to the bench whose run folder it worked in, so a process shorter than half a second is missed.

| Bench | Runs | CPU (min) | Cap (min) | What it does |
|---|---|---|---|---|
| tune | 3 corners | 56.0 | 50 | supply ramp, reset, tune_start, whole-circuit search with the logic live, idle power, test pad checks, then test mode at the found code: ac, noise |
| search | 3 corners | 16.3 | 21 | search of the tuning path alone on transistors, then the whole filter's operating point and ac in test mode at the found code; at the corners the model's block runs and its own search |
| search | 8 mismatch samples | 29.4 | 36 | the same without the model, 3.6 to 3.7 CPU minutes a sample |
| model, model_bank and the bank fault | 3 corners, fault at 3 corners | 6.7 | 12 | block runs for the model's parameters, the model's code sweep, the bank's step table |
| steps | 3 corners | 7.8 | 21 | ac at the 32 forced codes |
| thd | 3 corners | 9.7 | 18 | 5-step ac bisection of the code, then 300 us of a 10 kHz, 0.8 Vpp tone; scripts/thd.py takes the FFT of the last two periods |
| stability | 3 corners | 21.1 | 16 | loop gain of all six filter OTAs inside the whole filter, from S-parameter ports and Tian's injections, at the searched code and codes 0 and 31 |
| startup and its two faults | 3 corners, ramps of 1 us and 1 ms | 3.8 | 8 | posy_bias after a ramp, plus two copies released from zero current on a steady supply, one without its start-up |
| master_loop | 3 corners | 0.7 | 3 | loop gain of the master OTA in every static state |
| build, tests and the rest | once | 3.5 | 8 | logic library, layouts, extraction and its reduction, pytest, signoff's own work |
| whole run | | 154.7 | 200 | |

The tune and stability benches are over their caps by 6.0 and 5.1 CPU minutes, and the whole run is 45 CPU minutes inside its budget. The tune bench's time is the whole circuit's search transient, about 134 us of the master's switching with all six filter OTAs live, which the spec's corner rows need. The stability bench's is 27 S-parameter runs a corner, each with its own operating point on the whole filter.

The block benches (ota, bank, wave, comparator, mux, master) are in the same configuration for `signoff sim`; `signoff run` does not run them, since no row uses them.

## 6. Layout

posy_wave_series is drawn by three short KLayout scripts from the kit's PCells. layout/posy_ota.py and layout/posy_bank.py draw the two sub-cells, and layout/posy_wave_series.py reads them, draws the resistors, places everything and routes it. `make layout` writes build/gds/, and `make layout-png` remakes the picture below (doc/posy_wave_series.png, generated by scripts/layout_png.py).

![posy_wave_series layout](doc/posy_wave_series.png)

The cell holds two mirrored halves, one for each OTA. Each half has its OTA at the outer edge and its four banks in a 2 by 2 block, feedback p and n on one row and input n and p on the other, so that the p and n banks of each summing node share the block's centre. The two 240 kOhm resistor pairs of a half sit in one channel between the bank rows. Each pair is one array of 16 units a side (w = 1 um, l = 10.14 um), p and n alternating unit by unit and mirrored about the array's centre, with a shorted dummy unit at each end. R_s sits at the end of that row above the bank that it feeds. In the OTA the input pair is common-centroid with dummies and its own guard ring, and every other pair is mirrored about the cell's axis. In the bank, C0, the upper capacitor and the 30 units form one 9 by 9 common-centroid array of unit pieces inside a ring of 40 dummy units. The schematic lists C0 and the upper capacitor as the same pieces (3.253 and 2.083 pF, against 3.252 and 2.082 pF as single plates), because one plate and its pieces differ by more than the 1 % in area that LVS allows.

Both configurations simulate the two-port on the netlist that `make extracted` reduces from Magic's capacitance-only extraction (section 7). The table below gives the drawn cell's figures from `signoff run signoff/posy_wave_series.toml` in the clean-clone run of section 2.1, which ended SIGNOFF PASS. DRC is the kit's KLayout deck, and LVS and extraction are Magic and Netgen through signoff.

| Cell | Area (um2) | Wiring capacitance (fF) | DRC | LVS |
|---|---|---|---|---|
| posy_wave_series | 374965 | 11859 | no error | match, 952 devices and 24 ports |

The own rows of the two-port alone come from benches/wave.sp at code 13, in the same run.

| Row | Limit | Extracted | Schematic | Corners |
|---|---|---|---|---|
| B2/A1 at 100 Hz | 0.995 to 1.005 | 0.99884 to 0.99934 | 0.9992 at tt | tt, slow_cold, fast_hot |
| time constant of B2/A1 | 1.06 to 1.30 us | 1.2605 us | 1.18 us | tt |

The drawn pole is 6.8 % longer than the schematic's. Each OTA output couples to the opposite summing node (75.6 fF from b2p to sum2n, for instance), and inside each bank the drive plate couples to vg and to the upper plate (64 and 58 fF), all of which add to the feedback capacitance. The 16 units of each resistor also bring 15 more contact pairs than the schematic's single device, about 1 %. The search takes up a shift common to the three two-ports, but this one sits in L1 and L3 alone, and the master trim (R2-8) had been set on the schematic: with the extracted two-port and the former trim of 8.12 um, the search at tt ended on code 14 with the edge at 111.80 kHz, below the 112.03 kHz limit (signoff sim of tune at tt, Magic's netlist).

The trim is therefore derived again on the extracted two-port. The steps bench at tt puts 116.7 kHz at code 12.29 (interpolated in log frequency between 117.58 kHz at code 12 and 114.61 kHz at code 13), against 13.52 on the schematic. The master balanced half a code above the needed code on the schematic (14.06 against 13.52), so the trim is set for a balance at 12.83: 12.37 um gave 12.905 and 12.64 um gives 12.831 on the master bench at tt. With that trim the search gave the edges below in the clean-clone run of section 2.1.

| Corner | Code | Edge (kHz) | Error |
|---|---|---|---|
| tt | 12 | 117.66 | +0.8 % |
| slow_cold | 1 | 113.35 | -2.9 % |
| fast_hot | 28 | 118.77 | +1.8 % |
| tt, mismatch samples 1 to 6 and 8 | 12 | 116.56 to 116.87 | -0.1 to +0.1 % |

The trim does not track every term (R2-8): at slow_cold the search ends on code 1, the lowest that the margin row allows, and the edge sits 2.9 % low. On the schematic the same corner ended at code 1 with 117.01 kHz. The extracted feedback capacitance took about one code off the bottom of the bank (116.7 kHz at tt moved from code 13.52 to 12.29). A C0 one array piece smaller (0.125 pF, about one code step) would move every corner's code up by about one; it is not drawn.

The layout fault tests/faults/resistor_unit_crossed.patch moves the last unit of the first half of every resistor pair into the other chain, so that each pair becomes 17 and 15 units. signoff's fault run caught it in LVS.

## 7. Notes

- The logic's supply power is not in the transistor current, since d_cosim draws none. tune.power_mw adds the logic's power at 1 MHz from the typical Liberty of sg13g2_stdcell (build/logic/power.spice, made by scripts/logic_power.tcl from the Yosys netlist), and tune.power_analog_mw is the transistor part alone.
- ngspice has no periodic noise analysis. tune.noise_uvrms is .noise at the operating point in test mode with the master idle, so the noise of the clocked master is not in it.
- The logic runs in a Verilator library made by vlnggen (build/cosim), because an Icarus VVP cannot restart when ngspice rebuilds d_cosim at the next analysis. Its outputs read 0 at every operating point, so test mode takes the code through the kit muxes in posy_ladder.
- Every operating point is found by a pseudo-transient of 5 us in 10 ns steps (3 us for the small-signal runs of the steps, thd and stability benches) (optran in the configuration's spice init), because gmin and source stepping fail on the whole filter at slow_cold; at fast_hot its outputs sit 15 uV from those of a 10 us run. The pseudo-transient reads each source at t = 0, so the tune bench flattens its ramped sources before the test-mode analyses. That test-mode operating point takes gmin and source stepping first, since after the search transient the pseudo-transient alone stopped in one mismatch sample (doc/failures.md, section 2).
- The XSPICE bridges and the logic make ngspice cut its truncation-error factor trtol from 7 to 1 in every run of the whole filter, which doubled the time points; the configuration sets xtrtol = 7. The search transient also takes a charge tolerance of 0.1 pC against the default 0.01 pC: on the master bench at tt this moved the balance point from code 12.098 to 12.101 and each integrator level at the strobe by 1.3 mV at most (codes 11 to 15), at about 40 % fewer time points (tune deck cut at 6 us, tt: 881 against 1551).
- The master's trim (trim_length in posy_master) is set at typical from the whole filter with the extracted two-port in L1 and L3, so that the search lands on the code nearest 116.7 kHz there (section 6).
- The resistors of the two-ports are single rhigh instances in the schematic, each of the length of its units in series; the layout draws them as 16 units of 10.14 um, whose 15 extra contact pairs add about 1 % (242.4 against 240.0 kOhm), which the extracted netlist carries.
- Both configurations simulate the two-port on its own netlist, build/extracted/posy_wave_series.reduced.spice, which `make extracted` writes from Magic's netlist with scripts/reduce_extracted.py. The fingers of each transistor become m copies of one finger (542 MOS instances down to 276), and the shorted dummies are dropped (320 MIM pieces and 4 MOS). Every MIM piece, rhigh unit, wiring capacitor and floating-net tie stays. The fingers are not merged into one device with ng fingers, because the kit divides the outer fringe capacitance (cfrw) by ng, which took 12 fF off the gate of a four-finger NMOS of 40 um by 0.3 um.
- The rows code_master_settled and code_master_settled_mismatch count the bits in which code_search and code_master differ one clock period after tune_done rises. Both codes and tune_done change on the deciding clock edge, and the search bench's deck at slow_cold, read at that edge (109.5035 us) instead, gave code_search 13 (the reset code) against code_master 1, so code_master_differs = 2, which fails the row (hand run of the bench's own deck with the reading time changed). Read as tune_done rises (109.511 us) it gave 0, and one period later 0.
- Every pin of the whole-circuit benches and of the search bench's decks has a 1 pF pad beside its source resistance (100 ohm on clk, 1 kOhm on the other digital pins, 500 ohm on inp and inn), and the output pins tune_done and code_search0..4 and vcm carry 1 pF too. In the block benches the clock of the master and the selects of the mux come from their pins in the same way. The comparator's strobe, the master's control lines and the bank codes are driven on the chip by kit buffers or tied, so their benches keep those drivers.

## 8. Model

model/ holds a real-number timed model of posy_ladder in SystemVerilog, which runs in Icarus (iverilog -g2012) and in Verilator (--binary --timing). posy_ladder_model has the ports of posy_ladder, with real values on the analog pins, and holds rtl/posy_search.sv itself. Each wave two-port (posy_wave_model) is two lossy integrators with a fixed 2 ns step, B2 = (G A1 + K s tau A2/(1 + s tau_s))/(1 + s tau) and B1 likewise, the shunt two-port with K negated, each output behind a single pole at the OTA's closed-loop bandwidth. The master (posy_master_model) adds at each falling clock edge the resistor's charge less the bank's, with the fixed capacitance C0 - Cu/2 and (m - 1)(C0 - Cu/2) more with bit 4, adds the boundary capacitor while the trial code is exactly 16, clears on int_reset and rests with master_en low. The comparator (posy_comparator_model) decides at the strobe against its offset.

scripts/posy_model.py runs the block decks at the corner of the run and writes the parameter file that the model reads at run time (+params=FILE), so one compiled model serves every corner. Every parameter comes from one block simulated alone, never from the whole filter.

| Parameter | Block run |
|---|---|
| bank_pf, every code | 32 copies of posy_bank (schematic), ac at 10 kHz |
| series_tau, series_gain, series_coupling, series_damping | posy_wave_series (extracted while drawn), ac at codes 0, 1, 2, 4, 8, 16, 17, 18, 20 and 24, every code from a fit linear in each bit, codes 12 and 13 as a check (within 0.3 %) |
| shunt_tau, shunt_gain, shunt_coupling, shunt_damping | posy_wave_shunt (schematic), the same codes |
| series_ota_pole_hz, shunt_ota_pole_hz | the phase of B2/A1 at 1 MHz beyond the lossy integrator's own, in the same two-port runs |
| need_pf, volt_per_pf | posy_master fed by posy_bias, windows of reset and 16 periods at 1 MHz chopped at mid-window, interpolated between the two codes around the balance |
| boundary_pf | the drawn ratio of posy_master's boundary capacitor to the bank unit Cu (cap_cmim at 1.5 fF/um2 and 0.04 fF/um), times the Cu of the posy_bank run |
| comparator_offset_v | taken as zero: the comparator bench reads -0.125 mV at tt, its own 0.25 mV resolution, against about 190 mV of integrator level a code |

tau is the pole of B2/A1 and G its DC gain. K and tau_s/tau come from B1/A1 over B2/A1 at 1 MHz, (K/G) s tau/(1 + s tau_s), in which the OTA and the pole cancel. The OTA's pole is taken from the two-port itself, because the loop-gain crossing of posy_ota in its placement (9.50 MHz at tt, printed by the bench) is not the integrator's closed-loop pole: the two-port's excess phase gives 5.0 to 5.7 MHz at tt (at code 12, 5.12 MHz from the phase at 100 kHz and 5.25 MHz at 1 MHz), and the model with the 9.50 MHz pole read 118.75 kHz at tt. The first window after the warm-up reads about 50 mV lower at slow_cold than a window that follows another, so each master run leads with a window that is discarded.

The values below are from `signoff sim signoff/posy_ladder.toml model` at each corner (posy_wave_series extracted, everything else schematic).

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| bank at codes 0, 12, 31 (pF) | 3.253, 4.794, 8.496 | 3.574, 5.268, 9.334 | 2.932, 4.321, 7.658 |
| series tau at codes 0, 12, 31 (us) | 0.8352, 1.2251, 2.1268 | 1.2120, 1.7786, 3.0919 | 0.5155, 0.7560, 1.3100 |
| shunt tau at codes 0, 12, 31 (us) | 0.5343, 0.7892, 1.4004 | 0.7812, 1.1536, 2.0462 | 0.3263, 0.4824, 0.8566 |
| G series, shunt | 0.99921, 0.99921 | 0.99932, 0.99933 | 0.99889, 0.99887 |
| K series, shunt | 0.9972, 1.0027 | 0.9921, 1.0021 | 0.9999, 1.0036 |
| tau_s/tau series, shunt | 0.0513, 0.0515 | 0.0508, 0.0511 | 0.0517, 0.0520 |
| OTA pole at codes 0, 12, 31, series (MHz) | 5.00, 5.24, 5.72 | 3.83, 4.14, 4.74 | 6.40, 6.58, 6.85 |
| OTA pole at codes 0, 12, 31, shunt (MHz) | 4.89, 5.14, 5.52 | 3.68, 3.95, 4.43 | 6.30, 6.53, 6.80 |
| posy_ota loop-gain crossing, reference (MHz) | 9.50 | 7.04 | 12.02 |
| master balance code | 12.831 | 1.054 | 28.415 |

The model's search and its -3 dB frequency, measured inside the simulation from the impulse response of its own output, are set below beside the transistor figures of the clean-clone run of 4b27867 (tune bench, extracted L1 and L3), which the model is not given.

| Corner | Transistor code | Transistor edge (kHz) | Model code | Model edge (kHz) | Difference |
|---|---|---|---|---|---|
| tt | 12 | 117.66 | 12 | 117.47 | -0.16 % |
| slow_cold | 1 | 113.35 | 1 | 113.05 | -0.26 % |
| fast_hot | 28 | 118.77 | 28 | 118.12 | -0.54 % |

At tt the model gives 117.47 kHz at code 12 and 114.36 kHz at code 13, against 117.58 and 114.61 kHz from the steps bench (-0.09 % and -0.22 %). Its fixed step moves the edge by +0.04 % from 2 ns to 0.5 ns. The model bench took 148, 154 and 98 CPU seconds at tt, slow_cold and fast_hot (signoff sim), most of it in the two-port and master runs; the model itself takes about 10 s in Icarus and 0.4 s in Verilator. model_bank takes about 16 s a corner.

The model bench sweeps the master's need over every code, 16 needs a step, and runs the model's search at each. The master removes m Cu/2 with bit 4, while the bank's step from 15 to 16 is 0.157 pF against m Cu = 0.211 pF (posy_bank alone, tt). With the half units alone the first decision (trial code 16) therefore sat 0.17 of that step below its middle, and model.code_error_steps read 0.656 at every corner. posy_master now switches a boundary capacitor of 27.0 fF onto each plate, in the bank's own sense, while the trial code is exactly 16 (b3 to b0 through an sg13g2_nor4_1, then an sg13g2_and2_1 with b4). It is sized as (m Cu - (C(16) - C(15)))/2 from the drawn plates with their edges, where C(16) - C(15) is 25 pieces of (m - 1) C0 less 15 Cu, 156.6 fF against 210.6 fF. The model's master adds boundary_pf at trial 16, which is 0.02700, 0.02967 and 0.02434 pF at tt, slow_cold and fast_hot, against 0.02701 pF for the exact mid-point at tt from the posy_bank run. The master bench (schematic, tt) reads a balance of code 12.831 with and without the boundary capacitor, and the code 15 level moved from -414.67 to -414.80 mV. The master deck of scripts/posy_model.py, run outside signoff at tt on codes 15, 16 and 17 after a lead window, puts the code 16 level at -619.61 mV against -581.85 mV without the boundary capacitor, while codes 15 and 17 move by 0.12 and 0.15 mV. Interpolated between codes 15 and 17, that is 0.0270 pF more at trial 16. model.code_error_steps now reads 0.4688 at tt, slow_cold and fast_hot, which is the sweep's own floor of 0.5 - 1/32 at 16 needs a step. With the tt parameters of that run the sweep reads 0.969 with the half unit left out of the model's master (tests/faults/model_half_unit_dropped.patch) and 0.594 with the boundary capacitor switched in by bit 4 alone (tests/faults/model_boundary_on_bit4.patch). `signoff sim signoff/posy_ladder.toml model --corner tt` on a copy with the second patch reports the row missed at 0.5938, and tests/test_posy_model.py applies both patches. Neither row nor the master bench would see the circuit's own decode switched by bit 4 alone, because boundary_pf comes from the drawn capacitor and the master bench sets no trial code above 15. The bank's step table has a bench of its own (model_bank, posy_bank alone), because a slip in posy_bank also changes the schematic of the drawn two-port, and signoff then refuses its extracted netlist to every bench that lists it. The planted fault tests/faults/bank_unit_missing.patch leaves one unit of bit 3 out, which takes the smallest step from 2.54 % to 0 % (code 7 to 8) and the largest from 3.95 % to 5.64 % at tt. In a run of scripts/posy_model.py outside signoff at tt, with the patched bank in the master and in C2 and the extracted two-port unchanged, the master's balance moved from code 12.832 to 13.830, the shunt pole at code 12 from 0.7892 to 0.7680 us, and the model's search from code 12 (117.47 kHz) to code 13 (115.85 kHz).
