# TBICS

TBICS is a pair of trimmed bulk built-in current sensors for SKY130 at 1.8 V.
It flags single-event transients in a block of 256 sky130_fd_sc_hd cells inside
a microcontroller. The N-sensor holds the block's p-well, which sits in a deep
n-well, and the P-sensor holds the block's n-well. A particle strike moves its
well by about Q/C_well, and each sensor latches a flag when its well moves past
a threshold that a 4-bit trim sets. A trim search in SystemVerilog, started
from a tester's TEST pin, picks the most sensitive code that holds the
non-detect state with the logic idle and backs off by one code. A shared
current reference biases both sensors, and a switched MIM injector in each
well checks the trimmed sensor on a tester.

```
 monitored p-well (256 cells)                   monitored n-well and deep n-well
   |                                              |
   +-- well tie --> VSS                           +-- well tie --> VDD
   +-- MIM --> sense gate G (keeper, restore)     +-- MIM --> sense gate G
   |           sense NMOS --cascode--> node A     |           sense PMOS --cascode--> node A
   |           trimmed replica (I*R steps)        |           trimmed replica
   |           latch --> buffer --> DET_N         |           latch --> buffer --> DET_P
   +-- inject_n (MIM from a bandgap level)        +-- inject_p
                      bias (beta multiplier, start-up) feeds both
        trim_search (SystemVerilog): TRIM_N, TRIM_P, RST_N, RST_P, status
```

## 1 Results

Both sensor latches with their trim arrays are drawn in Magic
(`layout/sense.tcl`) and pass DRC and LVS. The CI run of `signoff run
signoff/tbics.toml` simulates every row on the drawn sensors, extracted by
Magic with their wiring capacitance, while the bias block, the injectors
and the logic stay schematics. Those figures are the extracted columns
below. The schematic columns come from `make detect-schematic`, which runs
the same detect bench with the two sensors as schematics (no wire
estimates). The monitored block is the lumped fixture calibrated against the
block with all 256 cells at transistor level. The rows that are not met are
listed in section 3 and in `signoff/pending`.

The datasheet, `doc/datasheet.rst`, gathers these figures with the pins,
the trim search's sequence and the known limits.

The detect bench gives these figures on both netlists.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| Searched code, N / P | 1001 / 1001 | 1001 / 1001 | 1000 / 1010 | 1000 / 1010 | 1001 / 1000 | 1001 / 1001 |
| 50 fC caught, N / P | yes / yes | yes / no | yes / yes | no / no | yes / yes | yes / no |
| Latency from strike current peak, N / P (ns) | 1.68 / 3.28 | 4.74 / none | 2.05 / 4.12 | none / none | 1.44 / 2.89 | 4.50 / none |
| Smallest caught charge, N / P (fC) | 25.0 / 39.1 | 46.9 / 81.3 | 26.6 / 43.8 | 59.4 / 109.4 | 28.1 / 35.9 | 45.3 / 56.3 |
| Well step, N / P (mV/fC) | 0.88 / 0.63 | 0.86 / 0.61 | 0.78 / 0.57 | 0.77 / 0.56 | 1.00 / 0.70 | 0.98 / 0.69 |
| Sense gate step, N / P (mV/fC) | 0.81 / 0.58 | 0.74 / 0.55 | 0.74 / 0.53 | 0.67 / 0.51 | 0.92 / 0.64 | 0.82 / 0.61 |
| 50 fC caught after 150 fC and a prompt clear, N / P | yes / yes | yes / no | yes / yes | no / no | yes / yes | yes / no |

"None" means no flag within the bench's 5 ns window. The other benches ran
only on the extraction, in the same CI run.

| Figure | tt, 1.80 V, 27 C | ss, 1.62 V, -40 C | ff, 1.98 V, 105 C | Bench |
|---|---|---|---|---|
| No false flag under 1 us of LFSR workload, N / P | yes / yes | yes / yes | yes / yes | hold |
| Well step at the clock edges toward detect, N / P (mV) | 19.9 / 30.1 | 20.5 / 29.3 | 20.6 / 30.2 | hold |
| Longest excursion beyond 10 mV, N / P (ns) | 0.07 / 0.13 | 0.11 / 0.16 | 0.07 / 0.24 | hold |
| Node A's largest move toward its trip, N / P (mV) | 13.4 / 11.0 | 12.5 / 11.1 | 11.3 / 12.9 | hold |
| Effective p-well / n-well capacitance, all-transistor block (pF) | 1.08 / 1.50 | 1.21 / 1.64 | 0.95 / 1.34 | calibrate |
| Idle fixture against it, p-well / n-well (%) | +0.9 / +2.0 | +1.3 / +2.3 | +0.2 / +1.2 | calibrate |
| Injected test charge at 1.62 / 1.98 V, N (fC) | 39.2 / 39.4 | 45.4 / 45.6 | 32.8 / 33.2 | inject |
| Injected test charge at 1.62 / 1.98 V, P (fC) | 40.2 / 40.3 | 46.5 / 46.7 | 33.7 / 33.9 | inject |
| Trimmed sensor flags on its own test charge at 1.62 / 1.98 V, N | yes / yes | yes / yes | yes / no | inject |
| Trimmed sensor flags on its own test charge at 1.62 / 1.98 V, P | yes / yes | yes / yes | no / yes | inject |
| Quiescent current, both sensors, bias and injectors (uA) | 4.99 | | | quiescent |
| Sense gate off its replica 10 us after a 30 mV well step, worst (mV) | 0.16 | 0.26 | 0.24 | keeper |
| Search asked for 2 us after the supply ramp gives the settled codes, N / P | yes / yes | yes / yes | yes / yes | powerup |
| Mismatch: codes N / P over 16 samples | 0110 to 1011 / 1001 to 1010 | 0011 to 1011 / 1001 to 1011 | 0111 to 1011 / 1000 to 1001 | mismatch |
| Mismatch: N codes over 48 samples, all valid | | 0011 to 1100 | | mismatch |
| Mismatch: samples that catch 50 fC within 5 ns, N / P | 16 / 0 | 2 / 0 | 15 / 2 | mismatch |
| Mismatch: latency range of the caught samples, N (ns) | 3.65 to 4.83 | 4.25 to 4.72 | 3.40 to 4.75 | mismatch |

The drift bench searches at 27 C and 1.80 V with the process models of each
corner, then loads that code at -40 C and 105 C (1.80 V) and at 1.62 V and
1.98 V (27 C) and strikes each well with 50 fC. The extracted figures below
come from the CI run, the schematic ones from `signoff sim` on the
schematics at each corner.

| Figure | tt extracted | tt schematic | ss extracted | ss schematic | ff extracted | ff schematic |
|---|---|---|---|---|---|---|
| Code searched at 27 C and 1.80 V, N / P | 1001 / 1001 | 1001 / 1001 | 1001 / 1010 | 1001 / 1010 | 1001 / 1001 | 1001 / 1001 |
| Ends of four that hold and catch 50 fC within 5 ns, N / P | 3 / 0 | 4 / 4 | 1 / 0 | 4 / 4 | 4 / 0 | 4 / 4 |
| Slowest latency over the ends, N / P (ns) | 6.13 / 9.98 | 2.64 / 3.69 | 15.66 / 9.79 | 3.77 / 3.95 | 4.70 / 6.86 | 1.45 / 2.49 |

The drawn cells are listed below, from `signoff run signoff/sense.toml`.

| Cell | Size (um) | Area (um2) | DRC | LVS |
|---|---|---|---|---|
| sense_n | 51.8 x 80.7 | 4209 | clean | match |
| sense_p | 86.9 x 68.1 | 5960 | clean | match |

The extracted sensors search to the same codes as the schematics, but their
latches decide more slowly, because the drawn wiring adds about as much
capacitance to node A as its devices have. The drawn N-sensor still catches
50 fC at tt and ff, late in the 5 ns window, and the drawn P-sensor misses it
at every corner. The design notes (section 6) record the layout attempts and
the measurements behind them. The trim steps at tt and 27 C on the schematic
are 7.4 to 8.4 mV on the N-sensor and mostly 6.3 to 7.5 mV on the P-sensor
(`make thresholds`), and the static trip per code of the first drawn cut (`signoff sim
signoff/tbics.toml thresholds` on the extraction, tt) lies within 2.5 mV of
the schematic's. The trip at a fixed code moves by 7 to 13 mV from -40 to
105 C on the schematic, and at the landing codes of the drawn sensors by
14.4 mV (N 1001) and 6.8 mV (P 1001) (`make datasheet-plots`, thresholds
bench at tt, extracted). The design notes hold the whole table. The hold
bench with the codes of the 16 mismatch samples at tt held on both drawn
sensors in every sample, with codes N 0110 to 1011 and P 1001 to 1010
(`make window-hold`, extracted).

The N-sensor's reference diode sits on a poly chain that lifts every N trip
by three trim steps, so the nominal N search lands on 1000 to 1010 at tt,
ss, ff and 16 crossings (restart_search bench, `make restart-crossings`).
At least seven codes stay below the nominal landing for a mismatch sample
and its back-off, and at least four above it. All 48 samples of the
mismatch row at ss, 1.62 V and -40 C get a valid N code, from 0011 to 1100
(CI run).

![sense_n](doc/sense_n_layout.png) ![sense_p](doc/sense_p_layout.png)

## 2 Use

The project needs these tools on PATH: ngspice, Magic, Verilator, Icarus
Verilog, Yosys, OpenROAD, KLayout, tclsh, make and `signoff`, with the SKY130
kit under `PDK_ROOT` and OpenROAD-flow-scripts' `flow` folder under
`FLOW_HOME`. `make layout-png` also needs ImageMagick's `convert`, which CI
does not use. `signoff` is the project's sign-off tool and is needed to run
the benches against the specification. Its last line is the verdict, and
only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing
item is on the pending list, `signoff/pending`. Both configurations end
`SIGNOFF OPEN` in the CI run today.

The make targets are listed below.

| Command | What it does |
|---|---|
| `make` | builds the views (Verilator library of the trim search, monitored-block fixture checked against its rebuild, the drawn sensors) and runs the detect bench at the typical corner, printing each of its rows as met or missed |
| `make test` | the project's own tests, then `signoff run` whole on `signoff/tbics.toml` and `signoff/sense.toml`, then prints `signoff/pending` |
| `make layout` | draws both sensors into `build/layout/` (GDS, never committed) |
| `make layout-png` | redraws the layout pictures in `doc/` from that GDS |
| `make detect-schematic` | the detect bench with the two sensors as schematics, at `CORNER` (a comma list is allowed), outside CI |
| `make thresholds` | trip point of each sensor at every code at -40, 27 and 105 C, at one corner (`CORNER=...`), outside CI |
| `make crossings` | the shortest bench of each block at the corner crossings, outside CI |
| `make restart-crossings` | the restart and restart_search benches at tt, ss, ff, the nine crossings and the other supply and temperature ends of tt, ss and ff, outside CI |
| `make inject-noise` | output noise of the injector reference at three corners, by `.noise`, outside CI |
| `make window-hold` | the hold bench on 16 mismatch samples, each with its own searched code, outside CI |
| `make logic-bench` | the self-checking bench of the trim search around the real-number model (`model/tbics.sv`), in Icarus |
| `make reset-test` | the trim search's outputs checked for unknown values after reset, in Icarus |
| `make datasheet-plots` | reruns the detect and thresholds benches at three corners and the waveform bench at tt, and draws the datasheet's curves into `doc/` (needs ImageMagick's `convert`), outside CI |
| `make fixture` | rebuilds the committed fixture files from the kit's cell layouts |
| `make flow` | runs the trim search through the stock OpenROAD flow into `build/flow/` (`flow/trim_search.tcl`, about 2 minutes) and prints its routing violations and its worst setup and hold slacks at the slow and fast corners; CI runs it as the `flow` bench |
| `make flow-png` | redraws `doc/trim_search_layout.png` from that routed layout with OpenROAD's own image output |

`.ci/run` installs what it uses, runs `make test` and prints its wall time.
While rows of the detect bench are missed at tt, `make` ends with the
non-zero status of `signoff sim` after printing the detect rows, each as met
or missed.

## 3 Specification status

The state of each row of the specification after the CI run is listed below.
Every row that is not met, and every part that is not built yet, stands in
`signoff/pending` with its reason and best figure.

| Row | State |
|---|---|
| 50 fC detected with the searched code, typical corner, N | met (extracted) |
| 50 fC detected with the searched code, typical corner, P | not met on the extraction (81 fC), met on the schematic |
| 50 fC detected with the searched code, every corner, N | not met on the extraction at ss (59 fC) |
| 50 fC detected with the searched code, every corner, P | not met on the extraction (56 to 109 fC) |
| Non-detect for 1 us of 50 MHz activity, N and P | met (extracted) |
| Latency at most 2 ns, N | not met (4.74 / none / 4.50 ns at tt / ss / ff extracted; 2.05 ns at ss on the schematic) |
| Latency at most 2 ns, P | not met (no flag within 5 ns extracted; 2.89 to 4.12 ns on the schematic) |
| Code searched at 27 C and 1.80 V holds and catches 50 fC within 5 ns at -40 C, 105 C, 1.62 V and 1.98 V, N | not met on the extraction (3 / 1 / 4 ends at tt / ss / ff, CI run), met on the schematic |
| The same, P | not met on the extraction (no end at any corner, CI run), met on the schematic |
| Every mismatch sample gets a valid code, N | met (extracted; 16 samples at each corner and 48 at ss) |
| Every mismatch sample gets a valid code, P | met (extracted) |
| Every mismatch sample detects 50 fC, N | not met (33 of 48 samples, extracted) |
| Every mismatch sample detects 50 fC, P | not met (2 of 48 samples, extracted) |
| Injected test charge within 20 % of 40 fC, N and P, at both supply ends | met (schematic injectors beside the drawn sensors) |
| Quiescent current at most 5 uA | met (4.99 uA, extracted sensors) |
| Bias and injector reference start-up from a supply ramp, injector reference phase margin | met (schematic) |
| Bias restart after power-downs of 20 and 200 us and from a held zero-current state, with the search's codes after the return | met at tt, ss and ff and at 16 crossings (restart and restart_search benches, schematic bias); 90 % of the current within 1 us of each return, held zero state left within 19 us |
| Drawn sensors, DRC and LVS | met |
| Drawn sensors, 50 fC in the block bench | not met (N at ss, P everywhere) |
| Area of the pair at most 1200 um2 (own goal) | not met (10170 um2) |
| Model agreement within 20 % | not built (the model exists with design-target figures, its characterisation bench does not) |
| Trim search bench around the model | met (41 cases, 0 failures) |
| Reset test | met (0 unknown outputs) |
| Trim search through the stock flow: no routing violation, no negative slack at slow and fast with a 5 % derate | met (0 violations; setup 1.28 / 1.82 ns, hold 0.10 / 0.10 ns at slow / fast) |
| Stretch: 25 fC detected | not met (45 to 109 fC extracted), printed only |

## 4 Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one hand-written subcircuit for each block (sensors, bias, injectors and their reference), and the top level tbics.sp |
| layout/ | the Magic script that draws both sensors, and the script of their pictures |
| rtl/ | trim_search.sv |
| model/ | real-number SystemVerilog model of the sensor pair |
| flow/ | the trim search's configuration and constraints for the stock OpenROAD flow, the script that runs it, and the script of its picture |
| cosim/ | wrapper of the trim search for ngspice's d_cosim |
| benches/ | ngspice decks; include/ holds the search harness, the monitored-block fixtures (lumped and all-transistor) and their generator; extended/ holds the configuration of the runs made outside CI |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | own tests; cases/ holds their inputs, faults/ the planted faults |
| doc/ | datasheet, design review findings, design notes and the layout pictures |
