# posy-ladder design notes

These notes hold the search timing, the benches, the layout, the simulation notes and the real-number model as they were built. doc/datasheet.md gives the figures a user needs, and the README the results of the last clean-clone run.

## 1. Ports and search timing

The ports of posy_ladder are listed below. Digital levels are vss and vdd.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog in | full scale 0.8 Vpp differential, common mode vcm |
| outp, outn | analog out | to the ADC, 2 pF per side |
| vcm | analog out | vdd/2 |
| clk | in | 1 MHz reference |
| rst_n | in | reset, active low, asserted at once and released on the second rising clock edge |
| tune_start | in | a rising edge starts a search, also at power-up and during a search |
| tune_done | out | falls when a search starts, rises with the new code after the master has powered down |
| test_mode | in | high: the filter banks take code_force |
| code_force0..4 | in | code forced in test mode |
| code_search0..4 | out | searched code, readable in either mode |
| mux_sel0, mux_sel1 | in | 00 off, 01 master integrator (intp), 10 B1 of L1 (positive side), 11 off |
| atest | analog out | test pad |

A search runs as follows. rst_n is released first, with the supply up. Its release passes two flops clocked by clk, so the logic leaves reset on the second rising edge after rst_n rises, while a falling rst_n resets every flop at once. A rising edge of tune_start is taken after two clock cycles of synchronisation, on the third rising edge after it. The search then takes 16 warm-up cycles and 18 cycles a bit (reset, 16 cycles of integration, decision), 106 cycles from the edge that takes the start, after which master_en falls and tune_done rises with the new code. In the tune and search benches rst_n rises at 1 us and tune_start at 1.2 us, so the search starts on the edge at 5.5 us and ends on the edge at 111.5 us. code_search, code_master and tune_done change on the same clock edge, so a tester reads the code one clock period after tune_done rises.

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

## 2. Benches

Every bench is a plain ngspice deck in benches/, except search, stability and logic, which are commands (scripts/search.py, scripts/stability.py and scripts/logic_bench.py). stability inserts its ports into copies of the OTA and two-port netlists. It breaks each OTA output with a series port and puts a shunt port on each output pin; one S-parameter run a code for each two-port (8 ports, one operating point) gives the port admittances, from which Tian's voltage and current injections are solved, differential and common mode, with every other loop closed. At tt (signoff sim) it gave the same margin, to 0.1 deg, on each of the 36 loops as 72 separate injection runs of ac, which took four times as long.

The bench lists posy_ota and posy_wave_series as its cells, so signoff hands the script the extracted, flat posy_wave_series of L1 and L3 while the cell has a layout, and the schematic otherwise. In the flat netlist no OTA instance is left to swap, so each output net is broken in place. An element with a node on the output net and another on a net of the same OTA instance (xota1_gatep, xota1_nbias, xota1_zp) goes to the driver side of the break, which takes the output stage, the sinks, the off switch and the Miller capacitor, as in the schematic probe. Elements on the sense net (xota1_cms) stay on the pin, with the two-port's resistors and banks and the wiring capacitance to other nets. An output with nothing of its OTA on it fails the bench.

The search bench carries the mismatch run. The filter's banks take code_search only when a search ends, so the filter has no part in the search, and the whole-circuit transient is not needed to find the code. scripts/search.py first runs the on-chip search of posy_tuning alone on transistors, with the clock, reset, tune_start and mux_sel sequence of the tune bench, pads on every pin, the mux's wave input tied to vcm, and each filter bias output loaded by the enable switch and input diode of an OTA. It reads code_search and code_master one clock period after tune_done rises. It then runs the whole posy_ladder in test mode at that code: the operating point with the bank gate levels checked against the code, and ac for the edge and the passband deviation, with the measurement lines of the tune bench. Both decks instantiate posy_tuning first, as posy_ladder does, and the kit draws its mismatch in instance order under one seed, so the tuning path's devices take the same draws in both decks and in the whole circuit. Each deck prints the core current of posy_bias (bias_ua, bias_ac_ua), which shows it. The command tells a mismatch sample from a corner by SIGNOFF_SEED, which signoff sets for a sample only. The model's agreement is compared at the corners only, where SIGNOFF_SEED is unset, since no row reads it at a sample.

The crossings configuration (crossings/posy_crossings.toml, `make crossings`) adds the bench search_noise, the same command with --noise, which also runs .noise on the filter deck at the found code (100 Hz to 200 kHz, 50 points a decade, from the input source, as in the tune bench), and the row noise_searched holds that noise to 120 uVrms at every crossing of supply (1.08 and 1.32 V) and temperature (0 and 70 C) with typical, slow and fast devices. The sign-off configuration does not run it, since the three locked corners have the tune bench's noise row.

After the reset synchroniser moved the search two clock edges later, `signoff sim signoff/posy_ladder.toml search --corner tt --samples 0` read code 12, code_master_differs 0, tune_done_ok 1, tune_done at 111.51 us and 117.66 kHz, as before the change, in 347.5 CPU seconds. Mismatch samples 1 to 3 of the same run without --samples 0 read code 12, tune_done at 111.51 us and 116.55 to 116.75 kHz (the run was stopped after them). The model bench at tt read model.code_error_steps 0.4688 and code 12 at 117.47 kHz, also unchanged, in 125.1 CPU seconds. `signoff sim signoff/posy_ladder.toml tune --corner tt --samples 0` on the same logic saw tune_done rise at 111.51 us and met every row of the bench at tt with the 1 um OTA loads of that time (code 12, 117.66 kHz, tune_done_ok 1, code_master_differs 0, code_path_errors 0, power 0.909 mW, noise 106.5 uVrms) except the stretch row of the dynamic range (68.49 dB), in 20.4 CPU minutes.

The CPU time of each bench in the last clean-clone run is given in the README, section 4, against its cap.

The block benches (ota, bank, wave, comparator, mux, master) are in the same configuration for `signoff sim`; `signoff run` does not run them, since no row uses them.

The logic bench (scripts/logic_bench.py) checks rtl/posy_search.sv inside the real-number model of section 5. model/posy_logic_bench.sv drives posy_ladder_model through the cases below and counts its own failed checks. It is compiled and run in Icarus (iverilog -g2012) and in Verilator (--binary --timing), and logic.failures is the sum of the two counts, which are also printed as logic.failures_icarus and logic.failures_verilator. The model reads the parameters of the model bench at tt (tests/cases/model_tt.params, written by `make model-params`). For each search the bench sets the master's need to the bank capacitance of the wanted code, which lies half a unit above that code's decision, or beyond the bank for codes 0 and 31. Every event is counted by its rising clock edge after the request, and the bench moves its inputs 250 ns before a rising edge. A simulator that does not compile or run, a count that is missing, garbled or unequal to the FAIL lines printed, or a different number of checks in the two simulators stops the bench with an error and no figure.

The cases run in one simulation, in the order below.

| Case | Need | Checked |
|---|---|---|
| power-up | code 10 | rst_n and tune_start rise at 1.25 us, between the clock edges at 0.5 and 1.5 us as in the decks; master_en rises on the edge at 5.5 us and tune_done at 111.5 us, with code 10 |
| second search | code 21 | master_en rises and tune_done falls on edge 3; code_search holds 10 until tune_done rises on edge 109 with code 21, on the edge on which master_en falls |
| ends of the bank | below code 0, above code 31 | codes 0 and 31 on the same schedule |
| restart | code 6, then code 25 | a second request 53 edges into the search; trial code 16 on edge 3 after it, master_en high and tune_done low throughout, code 25 on edge 109 |
| reset | code 3 | rst_n falls 66 edges into the search, with chop high; 1 ns later, over three edges held and for 20 edges after the release with tune_start low, code_search and code_master read 13 and tune_done, master_en, int_reset, chop and strobe are low; then a search to code 3 |
| clock stop | code 21 | the clock held low for 50 periods in the window of bit 3; nothing moves while it stands, and the search ends on code 21 on edge 109, 50 us late |
| test mode | code 27 | code_force 7, then 30 from edge 60; the three two-ports take code_force at once while code_search reads 21 and then 27, and take 27 when test_mode falls |

model/posy_logic_reset.sv runs in Icarus alone, whose four-state logic starts every flop unknown. rst_n starts undriven and falls at 100 ns, before the first clock edge. The 21 output bits (tune_done and code_search at the model's pins, and every output of posy_search) are sampled 50 ns later, after two rising edges in reset, three edges after the release, and 30 us into a search. logic.unknown_outputs counts the bits found unknown in any sample.

`signoff sim signoff/posy_ladder.toml logic --corner tt` met both rows: 130 checks in each simulator with no failure, and no unknown output in four samples. It took 18.8 CPU seconds, of which 6.7 s in the Icarus run, 11.4 s in Verilator's compilation, 0.6 s in its run and 0.2 s in the reset test.

Each check was seen to fail on a copy of the project with one change, run by scripts/logic_bench.py. The table gives what the bench printed.

| Change in the copy | logic.failures (each simulator) | logic.unknown_outputs | First check failed |
|---|---|---|---|
| start taken from the first synchroniser flop (tests/faults/start_from_first_stage.patch) | 48 (24) | 0 | power-up: master_en on edge 4 after the release of rst_n, not 5 |
| rst_n used as the reset without its synchroniser | 4 (2) | 0 | power-up: master_en on edge 3, tune_done at 109.5 us |
| start taken only while idle | 8 (4) | 0 | restart: trial code 12 at the new start, tune_done on edge 56 |
| master_en left out of the reset | 8 (4) | 1 | reset asserted: master_en 1 |
| chop left out of the reset | 6 (3) | 1 | reset asserted: chop 1 |
| kept bit inverted on the last step | 42 (21) | 0 | power-up: code 11, not 10 |
| code_search set at every decision | 28 (14) | 0 | second search, last bit: code_search 21, not 10 |
| tune_done not cleared by a new start | 64 (32) | 0 | second search, last bit: tune_done high |
| the model's code mux with its inputs swapped | 30 (15) | 0 | test mode: L1 code 21, not 7 |
| clock stop case expecting code 22 | 4 (2) | 0 | clock stop: code_search 21, not 22 |
| clock stop case expecting no delay | 2 (1) | 0 | clock stop: tune_done 158.25 us after the request, not 108.25 us |
| the failures line left out of the bench | error, exit 1 | | Icarus: failures printed 0 times |
| the unknown_outputs line left out of the reset test | error, exit 1 | | Icarus reset test: unknown_outputs printed 0 times |
| a semicolon left out of posy_search | error, exit 1 | | the Icarus compilation ended with exit code 2 |

The planted fault tests/faults/start_from_first_stage.patch fails spec:logic_bench. `signoff sim signoff/posy_ladder.toml logic --corner tt` on a patched copy reported the row missed at 48. The fault has not yet been run by `signoff run`.

## 3. Layout

posy_wave_series is drawn by three short KLayout scripts from the kit's PCells. layout/posy_ota.py and layout/posy_bank.py draw the two sub-cells, and layout/posy_wave_series.py reads them, draws the resistors, places everything and routes it. `make layout` writes build/gds/, and `make layout-png` remakes the picture below (doc/posy_wave_series.png, generated by scripts/layout_png.py).

![posy_wave_series layout](doc/posy_wave_series.png)

The cell holds two mirrored halves, one for each OTA. Each half has its OTA at the outer edge and its four banks in a 2 by 2 block, feedback p and n on one row and input n and p on the other, so that the p and n banks of each summing node share the block's centre. The two 240 kOhm resistor pairs of a half sit in one channel between the bank rows. Each pair is one array of 16 units a side (w = 1 um, l = 10.14 um), p and n alternating unit by unit and mirrored about the array's centre, with a shorted dummy unit at each end. R_s sits at the end of that row above the bank that it feeds. In the OTA the input pair is common-centroid with dummies and its own guard ring, and every other pair is mirrored about the cell's axis. In the bank, C0, the upper capacitor and the 30 units form one 9 by 9 common-centroid array of unit pieces inside a ring of 40 dummy units. The schematic lists C0 and the upper capacitor as the same pieces (3.253 and 2.083 pF, against 3.252 and 2.082 pF as single plates), because one plate and its pieces differ by more than the 1 % in area that LVS allows.

Both configurations simulate the two-port on the netlist that `make extracted` reduces from Magic's capacitance-only extraction (section 4). The table below gives the drawn cell's figures from `signoff run signoff/posy_wave_series.toml` in the clean-clone run of the README's results, which ended SIGNOFF PASS. DRC is the kit's KLayout deck, and LVS and extraction are Magic and Netgen through signoff.

| Cell | Area (um2) | Wiring capacitance (fF) | DRC | LVS |
|---|---|---|---|---|
| posy_wave_series | 374965 | 11859 | no error | match, 952 devices and 24 ports |

The own rows of the two-port alone come from benches/wave.sp at code 13, in the same run.

| Row | Limit | Extracted | Schematic | Corners |
|---|---|---|---|---|
| B2/A1 at 100 Hz | 0.995 to 1.005 | 0.99884 to 0.99934 | 0.9992 at tt | tt, slow_cold, fast_hot |
| time constant of B2/A1 | 1.06 to 1.30 us | 1.2605 us | 1.18 us | tt |

The drawn pole is 6.8 % longer than the schematic's. Each OTA output couples to the opposite summing node (75.6 fF from b2p to sum2n, for instance), and inside each bank the drive plate couples to vg and to the upper plate (64 and 58 fF), all of which add to the feedback capacitance. The 16 units of each resistor also bring 15 more contact pairs than the schematic's single device, about 1 %. The search takes up a shift common to the three two-ports, but this one sits in L1 and L3 alone, and the master trim (R2-8) had been set on the schematic: with the extracted two-port and the former trim of 8.12 um, the search at tt ended on code 14 with the edge at 111.80 kHz, below the 112.03 kHz limit (signoff sim of tune at tt, Magic's netlist).

The trim is therefore derived again on the extracted two-port. The steps bench at tt puts 116.7 kHz at code 12.29 (interpolated in log frequency between 117.58 kHz at code 12 and 114.61 kHz at code 13), against 13.52 on the schematic. The master balanced half a code above the needed code on the schematic (14.06 against 13.52), so the trim is set for a balance at 12.83: 12.37 um gave 12.905 and 12.64 um gives 12.831 on the master bench at tt. With that trim the search gave the edges below in the clean-clone run of 4b27867.

| Corner | Code | Edge (kHz) | Error |
|---|---|---|---|
| tt | 12 | 117.66 | +0.8 % |
| slow_cold | 1 | 113.35 | -2.9 % |
| fast_hot | 28 | 118.77 | +1.8 % |
| tt, mismatch samples 1 to 6 and 8 | 12 | 116.56 to 116.87 | -0.1 to +0.1 % |

The trim is set with C2 and the master as their schematics, and it holds only for them. Drawn with the bank of posy_wave_series, the banks of C2 and the master would gain wiring capacitance that this trim does not hold, and the search could end outside the 4 % window, so trim_length must be set again on the drawn C2 and master.

The trim does not track every term (R2-8): at slow_cold the search ends on code 1, the lowest that the margin row allows, and the edge sits 2.9 % low. On the schematic the same corner ended at code 1 with 117.01 kHz. The extracted feedback capacitance took about one code off the bottom of the bank (116.7 kHz at tt moved from code 13.52 to 12.29). A C0 one array piece smaller (0.125 pF, about one code step) would move every corner's code up by about one; it is not drawn.

The layout fault tests/faults/resistor_unit_crossed.patch moves the last unit of the first half of every resistor pair into the other chain, so that each pair becomes 17 and 15 units. signoff's fault run caught it in LVS.

### 3.1 Search logic

posy_search is placed and routed by the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, platform ihp-sg13g2), which reads rtl/posy_search.sv where it stands. scripts/flow.py runs the flow with flow/config.mk in a folder of its own (orfs/ in the bench's run folder under signoff, build/flow for `make flow`). It then times the routed block in one OpenROAD session for each corner, with only that corner's Liberty loaded, the parasitics that OpenRCX extracted in the flow's last step, and flow/posy_search.sdc read after the tree. Any figure that the script cannot read (a missing report or count, a check_setup warning, a side with no constrained path) ends the bench with an error. `make flow-png` draws the picture below from build/flow with scripts/layout_png.py.

![posy_search layout](doc/posy_search.png)

The constraints are a 1000 ns clk with 0.2 ns of setup and 0.05 ns of hold uncertainty, a derate of 0.95 early and 1.05 late on every cell and net delay, and port budgets of 0 to 200 ns on tune_start, rst_n, cmp and every output, counted from the registers' mean clock arrival. The inputs are driven by sg13g2_buf_4, and every output carries 10 fF. The flow settings that differ from the platform's are listed below.

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the stock flow repairs only the corners that it is given |
| SLOW_LIB_FILES, FAST_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C | the kit's slow and fast views of the 1.2 V cells. Their temperatures lie beyond those of slow_cold (0 C) and fast_hot (70 C) |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired on estimated wires, and judged on extracted ones |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.65 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the clock tree too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the port budgets count from the tree's mean arrival, so the SDC is read again and timing is repaired once the tree is built |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| FILL_CELLS | sg13g2_fill_1, _2, _4 and _8 | decap cells break rule M1.b |
| NUM_CORES, OR_SEED | 1, 1 | one thread and a fixed seed |

The results below come from `signoff sim signoff/posy_ladder.toml flow --corner tt` at commit 342fbb1, on the routed and extracted block. `make flow` gave the same figures. The cell count takes every instance of LEF class CORE (logic, flops, clock and repair buffers, the tie cell) and leaves out the 381 fill cells. The kit has no tap cell.

| Figure | slow | fast | Limit |
|---|---|---|---|
| setup slack | 798.684 ns | 799.347 ns | at least 0 |
| hold slack | 0.342 ns | 0.114 ns | at least 0 |
| routing violations after detailed routing | 0 | | 0 |
| die area | 14369 um2 (119.87 by 119.87 um) | | |
| standard cells | 196, 3242 um2 | | |

The worst hold path runs from the code_search[4] register to its output port at the fast corner. The whole signoff sim command took 79 CPU seconds (user and system, from bash's time) on one thread, of which the bench reported 77.9 s in its children. The flow's `make lvs` fails as installed, so the routed block has no LVS, and nothing stands in for it. KLayout's DRC was not run on it either.

## 4. Notes

- The logic's supply power is not in the transistor current, since d_cosim draws none. tune.power_mw adds the logic's power at 1 MHz from the typical Liberty of sg13g2_stdcell (build/logic/power.spice, made by scripts/logic_power.tcl from the Yosys netlist), and tune.power_analog_mw is the transistor part alone.
- ngspice has no periodic noise analysis. tune.noise_uvrms is .noise at the operating point in test mode with the master idle, so the noise of the clocked master is not in it.
- The logic runs in a Verilator library made by vlnggen (build/cosim), because an Icarus VVP cannot restart when ngspice rebuilds d_cosim at the next analysis. Its outputs read 0 at every operating point, so test mode takes the code through the kit muxes in posy_ladder.
- Every operating point is found by a pseudo-transient of 5 us in 10 ns steps (3 us for the small-signal runs of the steps, thd and stability benches) (optran in the configuration's spice init), because gmin and source stepping fail on the whole filter at slow_cold; at fast_hot its outputs sit 15 uV from those of a 10 us run. The pseudo-transient reads each source at t = 0, so the tune bench flattens its ramped sources before the test-mode analyses. That test-mode operating point takes gmin and source stepping first, since after the search transient the pseudo-transient alone stopped in one mismatch sample (doc/failures.md, section 2).
- The thd, steps, tone_oob, stability and master benches run on KLU (.options klu). At slow_cold the default sparse solver spent 82 of 102 s factoring in 40 us of the thd transient, against 1.2 s with KLU at the same time points and iterations, and every figure of those benches stayed within its last digit or 0.02 dB (doc/failures.md, section 3). The tune and search benches keep the default solver, because KLU breaks .noise.
- The XSPICE bridges and the logic make ngspice cut its truncation-error factor trtol from 7 to 1 in every run of the whole filter, which doubled the time points; the configuration sets xtrtol = 7. The search transient also takes a charge tolerance of 0.1 pC against the default 0.01 pC: on the master bench at tt this moved the balance point from code 12.098 to 12.101 and each integrator level at the strobe by 1.3 mV at most (codes 11 to 15), at about 40 % fewer time points (tune deck cut at 6 us, tt: 881 against 1551).
- The master's trim (trim_length in posy_master) is set at typical from the whole filter with the extracted two-port in L1 and L3 and with C2 and the master as schematics, so that the search lands on the code nearest 116.7 kHz there (section 3). It must be set again if C2 and the master are drawn.
- The resistors of the two-ports are single rhigh instances in the schematic, each of the length of its units in series; the layout draws them as 16 units of 10.14 um, whose 15 extra contact pairs add about 1 % (242.4 against 240.0 kOhm), which the extracted netlist carries.
- Both configurations simulate the two-port on its own netlist, build/extracted/posy_wave_series.reduced.spice, which `make extracted` writes from Magic's netlist with scripts/reduce_extracted.py. The fingers of each transistor become m copies of one finger (542 MOS instances down to 276), and the shorted dummies are dropped (320 MIM pieces and 4 MOS). Every MIM piece, rhigh unit, wiring capacitor and floating-net tie stays. The fingers are not merged into one device with ng fingers, because the kit divides the outer fringe capacitance (cfrw) by ng, which took 12 fF off the gate of a four-finger NMOS of 40 um by 0.3 um.
- The rows code_master_settled and code_master_settled_mismatch count the bits in which code_search and code_master differ one clock period after tune_done rises. Both codes and tune_done change on the deciding clock edge, and the search bench's deck at slow_cold, read at that edge (109.5035 us, before the reset synchroniser moved the search two edges later) instead, gave code_search 13 (the reset code) against code_master 1, so code_master_differs = 2, which fails the row (hand run of the bench's own deck with the reading time changed). Read as tune_done rises (109.511 us) it gave 0, and one period later 0.
- Every pin of the whole-circuit benches and of the search bench's decks has a 1 pF pad beside its source resistance (100 ohm on clk, 1 kOhm on the other digital pins, 500 ohm on inp and inn), and the output pins tune_done and code_search0..4 and vcm carry 1 pF too. In the block benches the clock of the master and the selects of the mux come from their pins in the same way. The comparator's strobe, the master's control lines and the bank codes are driven on the chip by kit buffers or tied, so their benches keep those drivers.

## 5. Model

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

The values below are from the model bench at each corner in the clean-clone run of 8bebc14 (posy_wave_series extracted, everything else schematic).

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| bank at codes 0, 12, 31 (pF) | 3.253, 4.794, 8.496 | 3.574, 5.268, 9.334 | 2.932, 4.321, 7.658 |
| series tau at codes 0, 12, 31 (us) | 0.8352, 1.2251, 2.1268 | 1.2120, 1.7786, 3.0919 | 0.5155, 0.7560, 1.3100 |
| shunt tau at codes 0, 12, 31 (us) | 0.5343, 0.7892, 1.4004 | 0.7812, 1.1536, 2.0461 | 0.3263, 0.4824, 0.8566 |
| G series, shunt | 0.99939, 0.99939 | 0.99948, 0.99949 | 0.99889, 0.99886 |
| K series, shunt | 0.9974, 1.0029 | 0.9923, 1.0023 | 0.9999, 1.0036 |
| tau_s/tau series, shunt | 0.0513, 0.0515 | 0.0508, 0.0511 | 0.0517, 0.0520 |
| OTA pole at codes 0, 12, 31, series (MHz) | 5.00, 5.26, 5.73 | 3.84, 4.15, 4.75 | 6.39, 6.58, 6.85 |
| OTA pole at codes 0, 12, 31, shunt (MHz) | 4.90, 5.15, 5.53 | 3.69, 3.96, 4.45 | 6.29, 6.52, 6.79 |
| posy_ota loop-gain crossing with the former 1 um loads, reference (MHz) | 9.50 | 7.04 | 12.02 |
| master balance code | 12.831 | 1.055 | 28.413 |

The model's search and its -3 dB frequency, measured inside the simulation from the impulse response of its own output, are set below beside the transistor figures of the clean-clone run of 4b27867 (tune bench, extracted L1 and L3), which the model is not given.

| Corner | Transistor code | Transistor edge (kHz) | Model code | Model edge (kHz) | Difference |
|---|---|---|---|---|---|
| tt | 12 | 117.66 | 12 | 117.47 | -0.16 % |
| slow_cold | 1 | 113.35 | 1 | 113.05 | -0.26 % |
| fast_hot | 28 | 118.77 | 28 | 118.12 | -0.54 % |

At tt the model gives 117.47 kHz at code 12 and 114.36 kHz at code 13, against 117.58 and 114.61 kHz from the steps bench (-0.09 % and -0.22 %). Its fixed step moves the edge by +0.04 % from 2 ns to 0.5 ns. The model bench took 148, 154 and 98 CPU seconds at tt, slow_cold and fast_hot (signoff sim), most of it in the two-port and master runs; the model itself takes about 10 s in Icarus and 0.4 s in Verilator. model_bank takes about 16 s a corner.

The model bench sweeps the master's need over every code, 16 needs a step, and runs the model's search at each. The master removes m Cu/2 with bit 4, while the bank's step from 15 to 16 is 0.157 pF against m Cu = 0.211 pF (posy_bank alone, tt). With the half units alone the first decision (trial code 16) therefore sat 0.17 of that step below its middle, and model.code_error_steps read 0.656 at every corner. posy_master now switches a boundary capacitor of 27.0 fF onto each plate, in the bank's own sense, while the trial code is exactly 16 (b3 to b0 through an sg13g2_nor4_1, then an sg13g2_and2_1 with b4). It is sized as (m Cu - (C(16) - C(15)))/2 from the drawn plates with their edges, where C(16) - C(15) is 25 pieces of (m - 1) C0 less 15 Cu, 156.6 fF against 210.6 fF. The model's master adds boundary_pf at trial 16, which is 0.02700, 0.02967 and 0.02434 pF at tt, slow_cold and fast_hot, against 0.02701 pF for the exact mid-point at tt from the posy_bank run. The master bench (schematic, tt) reads a balance of code 12.831 with and without the boundary capacitor, and the code 15 level moved from -414.67 to -414.80 mV. The master deck of scripts/posy_model.py, run outside signoff at tt on codes 15, 16 and 17 after a lead window, puts the code 16 level at -619.61 mV against -581.85 mV without the boundary capacitor, while codes 15 and 17 move by 0.12 and 0.15 mV. Interpolated between codes 15 and 17, that is 0.0270 pF more at trial 16. model.code_error_steps now reads 0.4688 at tt, slow_cold and fast_hot, which is the sweep's own floor of 0.5 - 1/32 at 16 needs a step. With the tt parameters of that run the sweep reads 0.969 with the half unit left out of the model's master (tests/faults/model_half_unit_dropped.patch) and 0.594 with the boundary capacitor switched in by bit 4 alone (tests/faults/model_boundary_on_bit4.patch). `signoff sim signoff/posy_ladder.toml model --corner tt` on a copy with the second patch reports the row missed at 0.5938, and tests/test_posy_model.py applies both patches. Neither row nor the master bench would see the circuit's own decode switched by bit 4 alone, because boundary_pf comes from the drawn capacitor and the master bench sets no trial code above 15. The bank's step table has a bench of its own (model_bank, posy_bank alone), because a slip in posy_bank also changes the schematic of the drawn two-port, and signoff then refuses its extracted netlist to every bench that lists it. The planted fault tests/faults/bank_unit_missing.patch leaves one unit of bit 3 out, which takes the smallest step from 2.54 % to 0 % (code 7 to 8) and the largest from 3.95 % to 5.64 % at tt. In a run of scripts/posy_model.py outside signoff at tt, with the patched bank in the master and in C2 and the extracted two-port unchanged, the master's balance moved from code 12.832 to 13.830, the shunt pole at code 12 from 0.7892 to 0.7680 us, and the model's search from code 12 (117.47 kHz) to code 13 (115.85 kHz).
