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

RESULTS_TABLE

## 2 Use

The project needs these tools on PATH: ngspice, Magic, Verilator, Icarus
Verilog, Yosys, tclsh, make and `signoff`, with the SKY130 kit under
`PDK_ROOT`. `signoff` is the project's sign-off tool. Its last line is the
verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
every failing item is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the views (Verilator library of the trim search, monitored-block fixture checked against its rebuild) and runs the detect bench at the typical corner |
| `make test` | the project's own tests, then `signoff run signoff/tbics.toml` whole, then prints `signoff/pending` |
| `make thresholds` | trip point of each sensor at every code at one corner (outside CI) |
| `make fixture` | rebuilds the committed fixture from the kit's cell layouts |

`.ci/run` installs what it uses and runs `make test`.

## 3 Specification status

SPEC_STATUS

## 4 Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one hand-written subcircuit for each block, and the top level tbics.sp |
| rtl/ | trim_search.sv |
| cosim/ | wrapper of the trim search for ngspice's d_cosim |
| benches/ | ngspice decks; include/ holds the search harness, the monitored-block fixture and its generator |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | own tests; cases/ holds their inputs, faults/ the planted faults |
| doc/ | design review findings and design notes |
