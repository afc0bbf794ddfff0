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
   +-- inject_n (23 fF MIM, slow return)          +-- inject_p
                      bias (beta multiplier, start-up) feeds both
        trim_search (SystemVerilog): TRIM_N, TRIM_P, RST_N, RST_P, status
```

## 1 Results

Every figure below comes from the schematic (transistors with estimated wire
loads, the monitored block as its extracted junctions), because no block is
drawn yet. The run that made each figure is named beside it. The full
specification table, with the rows that are not met, is in section 3.

The figures below were made by `signoff run signoff/tbics.toml` (benches
detect, hold, inject, quiescent, keeper and mismatch) and by
`make thresholds` at tt. All of them are schematic figures.

| Figure | tt, 1.80 V, 27 C | ss, 1.62 V, -40 C | ff, 1.98 V, 105 C | Run |
|---|---|---|---|---|
| Searched code, N / P | 0111 / 1000 | 0111 / 1110 | 1000 / 0111 | detect |
| 50 fC caught, N / P | yes / yes | yes / yes | yes / yes | detect |
| Latency from strike current peak, N / P (ns) | 1.78 / 3.68 | 1.98 / 3.88 | 2.28 / 3.48 | detect |
| Smallest caught charge, N / P (fC) | 28.1 / 39.1 | 25.0 / 37.5 | 42.2 / 42.2 | detect |
| Well step, N / P (mV/fC) | 1.42 / 1.05 | 1.26 / 0.96 | 1.65 / 1.18 | detect |
| Sense gate step, N / P (mV/fC) | 1.30 / 0.98 | 1.16 / 0.91 | 1.49 / 1.09 | detect |
| No false flag under 1 us of LFSR workload, N / P | yes / yes | yes / yes | yes / yes | hold |
| Peak well excursion at the clock edges, N / P (mV) | 27.8 / 49.5 | 28.0 / 48.6 | 29.3 / 49.1 | hold |
| Injected test charge, N / P (fC) | 40.3 / 40.6 | 42.1 / 43.0 | 37.3 / 37.6 | inject |
| MIM value (fF) | 23.1 | 27.2 | 19.4 | inject |
| Quiescent current, both sensors and bias (uA) | 4.38 | | | quiescent |
| Sense gate off its replica 10 us after a 30 mV well step, worst (mV) | 0.11 | 0.62 | 0.28 | keeper |
| Trim step over 0011 to 1110, N / P (mV) | 9.4 to 14.9 / 8.4 to 11.9 | | | make thresholds |
| Mismatch samples with a valid code, N / P | 16 of 16 / 16 of 16 | 16 of 16 / 16 of 16 | 16 of 16 / 16 of 16 | mismatch |
| Mismatch samples that catch 50 fC, N / P | 16 of 16 / 15 of 16 | 16 of 16 / 13 of 16 | 16 of 16 / 16 of 16 | mismatch |

The well steps per fC at tt put the effective capacitance of a strike at
0.70 pF on the p-well and 0.95 pF on the n-well with its deep n-well (detect
bench). At ff the 37.3 fC test charge does not set the N flag, since the
N-sensor's smallest caught charge there is 42 fC (inject and detect benches).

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

`.ci/run` installs what it uses and runs `make test`.

## 3 Specification status

The rows of the specification and their state after the run above are
listed below. Every row that is not met, and every part that is not built
yet, stands in `signoff/pending` with its reason.

| Row | State |
|---|---|
| 50 fC detected with the searched code, typical corner, N and P | met |
| 50 fC detected with the searched code, every corner, N and P | met |
| Non-detect for 1 us of 50 MHz activity, N and P | met |
| Latency at most 2 ns, N | not met at ff (2.28 ns) |
| Latency at most 2 ns, P | not met (3.48 to 3.88 ns) |
| Every mismatch sample gets a valid code, N and P | met |
| Every mismatch sample detects 50 fC, N | met |
| Every mismatch sample detects 50 fC, P | not met (4 of 48 samples miss) |
| Injected test charge within 20 % of 40 fC, N and P | met |
| Quiescent current at most 5 uA | met (4.38 uA) |
| Bias start-up | met |
| Model agreement within 20 % | not built (no model yet) |
| Trim search bench, reset test and flow | not built |
| Stretch: 25 fC detected | not met (25.0 to 42.2 fC), printed only |

## 4 Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one hand-written subcircuit for each block, and the top level tbics.sp |
| rtl/ | trim_search.sv |
| cosim/ | wrapper of the trim search for ngspice's d_cosim |
| benches/ | ngspice decks; include/ holds the search harness, the monitored-block fixtures (lumped and all-transistor) and their generator; extended/ holds the configuration of the runs made outside CI |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | own tests; cases/ holds their inputs, faults/ the planted faults |
| doc/ | design review findings and design notes |
