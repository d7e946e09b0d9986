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
| posy_bank | 5-bit two-segment cap_cmim bank, C = 1.6^b4 (3.5 pF + k 0.13 pF), NMOS switches to the virtual ground |
| posy_wave_series | series-L wave two-port, R_L 240 kOhm, damping R_s of R/20 on each capacitive input |
| posy_wave_shunt | shunt-C wave two-port, R_C 165 kOhm, capacitive inputs cross-coupled |
| posy_master | R_m against a switched posy_bank, half-unit subtraction, chopper, phase generator, power-down |
| posy_comparator | clocked StrongARM with SR latch |
| posy_bias | constant-gm beta multiplier (rppd) with start-up, eight 10 uA outputs, vcm divider |
| posy_mux | transmission-gate test mux with a series resistor to the pad |
| posy_ladder | top level with the code mux and the logic |
| posy_search | SAR sequencer: 32 warm-up cycles, then 18 cycles a bit |

## 2. Results

RESULTS_TABLE

## 3. Use

The project needs the `signoff` sign-off tool, ngspice 45 with Verilator and vlnggen, Yosys, OpenSTA and the ihp-sg13g2 kit under PDK_ROOT. `signoff run` judges every row of the specification over the corners and the mismatch run, and its last line is the verdict: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands do all the work:

| Command | What it does |
|---|---|
| `make tune` | the whole filter on transistors at the typical corner: power-up, on-chip search, then ac and noise in test mode at the found code; prints the code, the -3 dB frequency, the noise and the power |
| `make check` | builds the logic library and its power figure, runs the tests of the measurement routines, then `signoff run signoff/posy_ladder.toml` |

.ci/run installs the Debian packages that the tests use and calls `make check`.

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
| mux_sel0, mux_sel1 | in | 00 off, 01 master integrator (intp), 10 B1 of L1 (positive side) |
| atest | analog out | test pad |

## 5. Benches

Every bench is a plain ngspice deck in benches/, except stability, which is a command (scripts/stability.py) because it inserts its injection sources into copies of the OTA and two-port netlists.

BENCH_TABLE

## 6. Notes

- The logic's supply power is not in the transistor current, since d_cosim draws none. tune.power_mw adds the logic's power at 1 MHz from the typical Liberty of sg13g2_stdcell (build/logic/power.spice, made by scripts/logic_power.tcl from the Yosys netlist), and tune.power_analog_mw is the transistor part alone.
- ngspice has no periodic noise analysis. tune.noise_uvrms is .noise at the operating point in test mode with the master idle, so the noise of the clocked master is not in it.
- The logic runs in a Verilator library made by vlnggen (build/cosim), because an Icarus VVP cannot restart when ngspice rebuilds d_cosim at the next analysis. Its outputs read 0 at every operating point, so test mode takes the code through the kit muxes in posy_ladder.
