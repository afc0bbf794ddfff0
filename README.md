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

No block is drawn yet, so every figure below comes from the schematic
(transistors with estimated wire loads). The monitored block is the lumped
fixture calibrated against the block with all 256 cells at transistor level.
The figures were made by the CI run of `signoff run signoff/tbics.toml`
(benches detect, hold, keeper, inject, quiescent, powerup, calibrate and
mismatch), and the trim steps by `make thresholds` at tt. The rows that are
not met are listed in section 3 and in `signoff/pending`.

| Figure | tt, 1.80 V, 27 C | ss, 1.62 V, -40 C | ff, 1.98 V, 105 C | Bench |
|---|---|---|---|---|
| Searched code, N / P | 0110 / 1001 | 0101 / 1001 | 0110 / 1000 | detect |
| 50 fC caught, N / P | yes / yes | yes / yes | yes / yes | detect |
| Latency from strike current peak, N / P (ns) | 1.83 / 3.53 | 2.31 / 4.63 | 1.71 / 3.11 | detect |
| Smallest caught charge, N / P (fC) | 25.0 / 40.6 | 28.1 / 50.0 | 29.7 / 35.9 | detect |
| Well step, N / P (mV/fC) | 0.88 / 0.63 | 0.78 / 0.57 | 1.00 / 0.70 | detect |
| Sense gate step, N / P (mV/fC) | 0.81 / 0.57 | 0.73 / 0.53 | 0.92 / 0.64 | detect |
| 50 fC caught after 150 fC and a prompt clear, N / P | yes / yes | yes / no | yes / yes | detect |
| No false flag under 1 us of LFSR workload, N / P | yes / yes | yes / yes | yes / yes | hold |
| Peak well excursion at the clock edges, N / P (mV) | 20.3 / 30.9 | 21.1 / 30.7 | 21.2 / 30.9 | hold |
| Longest excursion beyond 10 mV, N / P (ns) | 0.07 / 0.14 | 0.11 / 0.17 | 0.07 / 0.24 | hold |
| Node A's largest move toward its trip, N / P (mV) | 20.7 / 20.7 | 19.8 / 18.0 | 18.0 / 22.0 | hold |
| Effective p-well / n-well capacitance, all-transistor block (pF) | 1.08 / 1.50 | 1.21 / 1.64 | 0.95 / 1.34 | calibrate |
| Idle fixture against it, p-well / n-well (%) | +0.9 / +2.0 | +1.3 / +2.3 | +0.2 / +1.2 | calibrate |
| Injected test charge at 1.62 / 1.98 V, N (fC) | 39.1 / 39.4 | 45.4 / 45.6 | 32.8 / 33.2 | inject |
| Injected test charge at 1.62 / 1.98 V, P (fC) | 40.1 / 40.3 | 46.5 / 46.7 | 33.7 / 33.9 | inject |
| Injection MIM, N / P (fF) | 36.0 / 32.8 | 41.9 / 38.3 | 30.6 / 27.8 | inject |
| Quiescent current, both sensors, bias and injectors (uA) | 4.97 | | | quiescent |
| Sense gate off its replica 10 us after a 30 mV well step, worst (mV) | 0.11 | 0.16 | 0.17 | keeper |
| Search asked for 2 us after the supply ramp gives the settled codes | yes | yes | yes | powerup |
| Mismatch: codes N / P over 16 samples | 0100 to 1001 / 1000 to 1010 | 0011 to 1000 / 1000 to 1011 | 0100 to 1000 / 0110 to 1001 | mismatch |
| Mismatch: samples that catch 50 fC, N / P | 16 / 16 | 16 / 12 | 16 / 11 | mismatch |
| Mismatch: latency range, N (ns) | 1.62 to 2.44 | 1.98 to 2.84 | 1.42 to 4.36 | mismatch |

The trim steps at tt and 27 C are 7.4 to 8.4 mV on the N-sensor and mostly 6.3
to 7.5 mV on the P-sensor, whose steps part to 12.5 and 3.8 mV around 0110
and 0100 (`make thresholds`, schematic). The trip at a fixed code moves by 7
to 13 mV from -40 to 105 C. The design notes hold the whole table.

## 2 Use

The project needs these tools on PATH: ngspice, Magic, Verilator, Icarus
Verilog, Yosys, tclsh, make and `signoff`, with the SKY130 kit under
`PDK_ROOT`. `signoff` is the project's sign-off tool and is needed to run
the benches against the specification. Its last line is the verdict, and
only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing
item is on the pending list, `signoff/pending`.

The make targets are listed below.

| Command | What it does |
|---|---|
| `make` | builds the views (Verilator library of the trim search, monitored-block fixture checked against its rebuild) and runs the detect bench at the typical corner, printing each of its rows as met or missed |
| `make test` | the project's own tests, then `signoff run` whole on `signoff/tbics.toml` and `signoff/sense.toml`, then prints `signoff/pending` |
| `make thresholds` | trip point of each sensor at every code at -40, 27 and 105 C, at one corner (`CORNER=...`), outside CI |
| `make crossings` | the shortest bench of each block at the corner crossings, outside CI |
| `make window-hold` | the hold bench on 16 mismatch samples, each with its own searched code, outside CI |
| `make fixture` | rebuilds the committed fixture files from the kit's cell layouts |

`.ci/run` installs what it uses and runs `make test`. On 8 cores it takes
about 15 minutes. While the P latency row is missed at tt, `make` ends with
the non-zero status of `signoff sim` after printing the detect rows.

## 3 Specification status

The state of each row of the specification after the CI run is listed below.
Every row that is not met, and every part that is not built yet, stands in
`signoff/pending` with its reason and best figure.

| Row | State |
|---|---|
| 50 fC detected with the searched code, typical corner, N and P | met (schematic) |
| 50 fC detected with the searched code, every corner, N and P | met (schematic) |
| Non-detect for 1 us of 50 MHz activity, N and P | met (schematic) |
| Latency at most 2 ns, N | not met at ss (2.31 ns) |
| Latency at most 2 ns, P | not met (3.11 to 4.63 ns) |
| Every mismatch sample gets a valid code, N and P | met (schematic) |
| Every mismatch sample detects 50 fC, N | met (schematic) |
| Every mismatch sample detects 50 fC, P | not met (9 of 48 samples miss within 5 ns) |
| Injected test charge within 20 % of 40 fC, N and P, at both supply ends | met (schematic) |
| Quiescent current at most 5 uA | met (4.97 uA, schematic) |
| Bias and injector reference start-up, injector reference phase margin | met (schematic) |
| Drawn sensors, DRC, LVS and extracted rows | not built (no layout yet) |
| Model agreement within 20 % | not built (no model yet) |
| Trim search bench, reset test and flow | not built |
| Stretch: 25 fC detected | not met (25.0 to 50.0 fC), printed only |

## 4 Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one hand-written subcircuit for each block (sensors, bias, injectors and their reference), and the top level tbics.sp |
| rtl/ | trim_search.sv |
| cosim/ | wrapper of the trim search for ngspice's d_cosim |
| benches/ | ngspice decks; include/ holds the search harness, the monitored-block fixtures (lumped and all-transistor) and their generator; extended/ holds the configuration of the runs made outside CI |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | own tests; cases/ holds their inputs, faults/ the planted faults |
| doc/ | design review findings and design notes |
