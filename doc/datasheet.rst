===============
TBICS datasheet
===============

1 Description
=============

TBICS is a pair of trimmed bulk built-in current sensors for SKY130 at
1.62 to 1.98 V and -40 to 105 C. It watches a block of 256 sky130_fd_sc_hd
cells. The N-sensor holds the block's p-well, which sits in a deep n-well,
and the P-sensor holds the block's n-well. A particle strike moves its well
by about Q/C_well. The well couples through a 200 fF MIM capacitor to the
gate of a sense device in weak inversion, whose current then grows
exponentially with the well step. A latch compares that current with a
reference that a 4-bit trim array sets, and raises DET_N or DET_P until its
reset. Code 1111 is the most sensitive and code 0000 is never applied.

A trim search in SystemVerilog, started from a tester's TEST pin, steps each
sensor from 1111 toward 0001, keeps the first code that holds the non-detect
state with the logic idle, and reports one code less sensitive. A shared
beta-multiplier reference with start-up biases both sensors, and a switched
MIM injector in each well lets a tester check the trimmed sensor.

Every figure below names the run that made it and the netlist it was made
on. "Extracted" means the drawn sensors extracted by Magic with their wiring
capacitance, beside the schematic bias, injectors and logic. "Schematic"
means all blocks as hand-written subcircuits. The monitored block is the
lumped fixture calibrated against all 256 cells at transistor level. The
real-number model is not characterised yet, so no figure comes from it.

2 Pins
======

The IP top level has the pins listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Dir
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - WELL_N
     - analog
     - monitored p-well (VNB of the block)
   * - WELL_P
     - analog
     - monitored n-well and deep n-well (VPB of the block)
   * - TRIM_N[3:0], TRIM_P[3:0]
     - in
     - trim codes, 1111 most sensitive
   * - RST_N, RST_P
     - in
     - latch reset, active high, also restores the sense gate; needs a
       fast release edge (section 10)
   * - DET_N, DET_P
     - out
     - detect flags, active high, held until reset
   * - INJ_N, INJ_P
     - in
     - test injection, one charge on each rising edge

The trim search has the ports listed below. It runs from the 50 MHz system
clock.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Port
     - Dir
     - Description
   * - clk, rst_n
     - in
     - system clock, asynchronous reset
   * - test
     - in
     - a search starts on its rising edge
   * - clear
     - in
     - re-arms both latches after a detection
   * - load, code_n_in[3:0], code_p_in[3:0]
     - in
     - loads stored codes
   * - det_n, det_p
     - in
     - sensor flags, asynchronous, through two-flop synchronisers
   * - trim_n[3:0], trim_p[3:0]
     - out
     - applied codes, 0001 after reset
   * - rst_latch_n, rst_latch_p
     - out
     - latch resets
   * - busy, done, defective_n, defective_p
     - out
     - status

3 Trim search
=============

After rst_n rises, both latch resets are held for 1600 cycles (32 us), so
that the bias and the sense gate levels have settled at every corner before
a latch is released. The bias reaches 90 % of its current within 1 us of the
end of a supply ramp, both after a ramp from 0 V and after a power-down of
20 us or 200 us, and when the hold ends both sense gate bias levels are
within 0.01 mV of those after a fresh power-up. A zero-current state held
with the supply steady is left within 9.3 us at ss, 1.62 V and -40 C and
within 19 us at the fs, -40 C crossing. These figures come from the restart
bench at tt, ss and ff and at 16 crossings of supply, temperature and
process (``signoff sim``, schematic bias with the drawn sensors). After both
power-downs the search gives the codes of a fresh power-up at all 19
corners, with no flag in the 60 us that follow (restart_search bench, same
runs). A search or a load asked for during that wait starts
when it ends. A search resets both latches for 16 cycles (320 ns) at each
code and then watches them for 32 cycles through the synchronisers. A
sensor whose latch stays clear keeps that code and stops stepping, and its
reported code is one step less sensitive. A sensor still set at 0001, or
holding only at 0001, is reported defective with code 0001. A sweep takes at
most 15 x 48 cycles (14.4 us). Clear, load and the end of a search hold
both latch resets for 25 cycles (500 ns), five time constants of the slowest
well tie. A search once started runs to its end whatever TEST does, and a
clear during a search is ignored.

4 Electrical characteristics
============================

The detect bench searches from a supply ramp, waits 60 us and strikes each
well with a double-exponential current of 5 ps rise and 150 ps fall. The
table gives its figures from the CI run of ``signoff run
signoff/tbics.toml`` (extracted) and from ``make detect-schematic``
(schematic). "None" means no flag within the bench's 5 ns window. The model
column is empty until the model is characterised.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure, N / P
     - tt schematic
     - tt extracted
     - ss schematic
     - ss extracted
     - ff schematic
     - ff extracted
   * - Searched code
     - 1001 / 1001
     - 1001 / 1001
     - 1000 / 1010
     - 1000 / 1010
     - 1001 / 1000
     - 1001 / 1001
   * - 50 fC caught
     - yes / yes
     - yes / no
     - yes / yes
     - no / no
     - yes / yes
     - yes / no
   * - Latency from the strike current peak (ns)
     - 1.68 / 3.28
     - 4.74 / none
     - 2.05 / 4.12
     - none / none
     - 1.44 / 2.89
     - 4.50 / none
   * - Smallest caught charge (fC)
     - 25.0 / 39.1
     - 46.9 / 81.3
     - 26.6 / 43.8
     - 59.4 / 109.4
     - 28.1 / 35.9
     - 45.3 / 56.3
   * - Well step (mV/fC)
     - 0.88 / 0.63
     - 0.86 / 0.61
     - 0.78 / 0.57
     - 0.77 / 0.56
     - 1.00 / 0.70
     - 0.98 / 0.69
   * - Sense gate step (mV/fC)
     - 0.81 / 0.58
     - 0.74 / 0.55
     - 0.74 / 0.53
     - 0.67 / 0.51
     - 0.92 / 0.64
     - 0.82 / 0.61

The corners are tt at 1.80 V and 27 C, ss at 1.62 V and -40 C with high
resistance and capacitance, and ff at 1.98 V and 105 C with low resistance
and capacitance. The other benches of the same CI run give the figures
below, on the extraction.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - No false flag in 1 us of 50 MHz LFSR activity, N / P
     - yes / yes
     - yes / yes
     - yes / yes
     - hold
   * - Node A's largest move toward its trip in that time, N / P (mV)
     - 13.4 / 11.0
     - 12.5 / 11.1
     - 11.3 / 12.9
     - hold
   * - Effective p-well / n-well capacitance (pF)
     - 1.08 / 1.50
     - 1.21 / 1.64
     - 0.95 / 1.34
     - calibrate
   * - Injected test charge at 1.62 / 1.98 V, N (fC)
     - 39.2 / 39.4
     - 45.4 / 45.6
     - 32.8 / 33.2
     - inject
   * - Injected test charge at 1.62 / 1.98 V, P (fC)
     - 40.2 / 40.3
     - 46.5 / 46.7
     - 33.7 / 33.9
     - inject
   * - Trimmed sensor flags on its own test charge at 1.62 / 1.98 V, N
     - yes / yes
     - yes / yes
     - yes / no
     - inject
   * - Trimmed sensor flags on its own test charge at 1.62 / 1.98 V, P
     - yes / yes
     - yes / yes
     - no / yes
     - inject
   * - Quiescent current, test mode off (uA)
     - 4.99
     -
     -
     - quiescent

The injected charge comes from the schematic injectors.

The smallest caught charge at each corner and the waveforms of a 50 fC
strike at tt come from ``make datasheet-plots`` on the extraction, with the
searched codes (N 1001, P 1001 at tt). The P-sensor's node A is still
rising 6 ns after the strike.

.. image:: qmin_corners.png
.. image:: strike_n_levels.png
.. image:: strike_n_latch.png
.. image:: strike_p_levels.png
.. image:: strike_p_latch.png

5 Trim step
===========

The trip point of each sensor at every code was taken by the thresholds
bench, on the schematic before the sensors were drawn (``make thresholds``)
and on the extraction of the drawn sensors (``make datasheet-plots``), each
at the corner's own temperature. The table gives the step between adjacent
codes from 0100 to 1101. The design notes (section 2) hold the schematic's
trip at every code, taken before the N-sensor's reference diode gained the
source chain that lifts every N trip by three steps, and the curves below
hold the extracted one of the present circuit.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Step, N / P (mV)
     - tt, 27 C
     - ss, -40 C
     - ff, 105 C
   * - Schematic
     - 7.4 to 8.4 / 6.3 to 7.5
     - 5.8 to 6.6 / 4.6 to 5.4
     - 7.8 to 14.9 / 8.3 to 12.5
   * - Extracted
     - 7.6 to 12.4 / 4.9 to 13.4
     - 5.7 to 6.1 / 4.1 to 13.4
     - 8.8 to 18.0 / 7.3 to 14.4

.. image:: trip_code_n.png
.. image:: trip_code_p.png

The P array's binary weights part at two codes, 12.5 mV from 0111 to 0110
and 3.8 mV from 0101 to 0100 at tt. On the extracted N-sensor every step in
the table lies within 7.6 to 7.9 mV at tt and 8.8 to 11.3 mV at ff except
one at each corner, 12.4 mV from 0101 to 0100 at tt and 18.0 mV from 1001 to
1000 at ff. The bench ramps the well, and these two readings were not traced
further. The trip at a fixed code moves by 7 to 13 mV from -40 to 105 C on
the schematic, and by 14.4 mV (N at 1001) and 6.8 mV (P at 1001) on the
drawn sensors (thresholds bench at tt, extracted), because the step follows
the bias block's PTAT current.

A part is trimmed once at 27 C and 1.80 V and keeps that code. The drift
bench searches there with each corner's process models, then loads the code
at -40 C and 105 C (1.80 V) and at 1.62 V and 1.98 V (27 C), waits 1.5 us
with the latch released and strikes each well with 50 fC. The table gives
the number of these four ends at which a sensor held and caught the strike
within 5 ns (``signoff sim signoff/tbics.toml drift`` at each corner, on
both netlists). Both sensors held at every end on both netlists.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Ends held and caught, N / P
     - tt
     - ss
     - ff
   * - Schematic
     - 4 / 4
     - 4 / 4
     - 4 / 4
   * - Extracted
     - 3 / 0
     - 1 / 0
     - 4 / 0

6 Mismatch
==========

The mismatch bench draws 16 samples with fixed seeds at each corner, runs
the search on each and strikes each well with 50 fC. The table gives its
figures from the CI run, on the extraction.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, N / P
     - tt
     - ss
     - ff
   * - Range of searched codes
     - 0110 to 1011 / 1001 to 1010
     - 0011 to 1011 / 1001 to 1011
     - 0111 to 1011 / 1000 to 1001
   * - Samples with a valid code
     - 16 / 16
     - 16 / 16
     - 16 / 16
   * - Samples that catch 50 fC within 5 ns
     - 16 / 0
     - 2 / 0
     - 15 / 2

The row ``mismatch_code_n_ss`` of the same run draws 48 samples at ss, 1.62
V and -40 C, the first 16 being those of the table, and every one gets a
valid N code, from 0011 to 1100 with a standard deviation of 2.06 codes. The
N-sensor's reference diode sits on a poly chain that lifts its trip by three
trim steps, so the nominal search lands on 1000 to 1010 at tt, ss, ff and 16
crossings of supply, temperature and process (restart_search bench, ``make
restart-crossings``). At least seven codes stay below the nominal landing
for a sample and its back-off, about 41 mV at -40 C, and at least four above
it.

7 Corner crossings
==================

Each block's shortest bench ran outside CI at nine crossings of process,
supply and temperature (``make crossings``), first on the schematic of the
cut before the layout and then on the drawn sensors, extracted. The table
gives the detect figures of the drawn sensors. On both netlists the bias
started at every crossing and the injected charge stayed within 32.8 to
46.9 fC at 1.62 and 1.98 V.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Crossing (extracted sensors)
     - 50 fC caught, N / P
     - Latency, N / P (ns)
     - Smallest caught, N / P (fC)
   * - ss, 1.62 V, 105 C
     - no / no
     - none / none
     - 112.5 / 137.5
   * - ff, 1.98 V, -40 C
     - yes / yes
     - 2.92 / 4.66
     - 32.8 / 46.9
   * - ff, 1.62 V, 105 C
     - yes / no
     - 4.59 / none
     - 45.3 / 68.8
   * - sf, 1.80 V, -40 C
     - yes / no
     - 3.34 / none
     - 37.5 / 75.0
   * - sf, 1.80 V, 105 C
     - yes / no
     - 4.08 / none
     - 43.8 / 81.3
   * - fs, 1.80 V, -40 C
     - yes / no
     - 4.66 / none
     - 48.4 / 78.1
   * - fs, 1.80 V, 105 C
     - no / no
     - none / none
     - 87.5 / 78.1
   * - ss, 1.62 V, -40 C, passives low
     - yes / no
     - 4.66 / none
     - 46.9 / 93.8
   * - ff, 1.98 V, 105 C, passives high
     - no / no
     - none / none
     - 56.3 / 62.5

The P keeper leaves its sense gate 1.13 to 2.69 mV off its replica at 105 C
on the ss, sf, fs and passives-high crossings, against 1 mV. The design
notes (section 4) hold both tables and the keeper figures.

8 Trim search implementation
============================

The trim search is synthesised, placed and routed by the kit's stock
OpenROAD flow for sky130hd (``make flow``, the flow bench of
``signoff/tbics.toml``) at a 20 ns clock. It is timed at the slow corner
(ss, 1.60 V, -40 C) and the fast corner (ff, 1.95 V, 100 C), the kit's
nearest Liberty to the sensor corners, one corner at a time, with a 5 %
derate. The asynchronous inputs test, det_n and det_p enter two-flop
synchronisers and are bounded at 2 ns instead. The table gives the figures
of the flow bench run by ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack (ns)
     - 1.283
     - 1.815
   * - Worst hold slack (ns)
     - 0.097
     - 0.100
   * - Routing violations
     - 0
     -

The worst setup path is the 2 ns bound on the asynchronous inputs, and the
register paths keep at least 9.6 ns. The logic is also checked by a
self-checking testbench around the real-number model (41 cases, no failure)
and by a reset test in Icarus that finds no unknown output.

.. image:: trim_search_layout.png

9 Area
======

The drawn cells are listed below, from ``signoff run signoff/sense.toml``.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Size (um)
     - Area (um2)
     - DRC, LVS
   * - sense_n
     - 51.8 x 80.7
     - 4209
     - clean, match
   * - sense_p
     - 86.9 x 68.1
     - 5960
     - clean, match

The pair takes 10170 um2 against the goal of 1200 um2. Its poly resistors and
MIM capacitors alone cover about 1800 um2.

.. image:: sense_n_layout.png
.. image:: sense_p_layout.png

10 Known limits
===============

The rows of the specification that are not met stand below with their best
figure, from the CI run on the extraction unless stated. Each also stands
in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Row
     - Best figure and reason
   * - 50 fC detected, P, typical corner
     - smallest caught charge 81 fC (39 fC on the schematic), because the P
       latch decides too slowly on its drawn node A
   * - 50 fC detected, every corner
     - N misses at ss (59 fC), P at every corner (56 to 109 fC)
   * - Latency at most 2 ns
     - N 4.74 ns at tt, 4.50 ns at ff and none within 5 ns at ss, P none within
       5 ns (schematic 1.44 to 2.05 ns for N and 2.89 to 4.12 ns for P)
   * - Every mismatch sample detects 50 fC
     - N 33 of 48 samples, P 2 of 48
   * - Model agreement within 20 %
     - the model is not characterised yet
   * - Trip drift at a fixed code (own budget of 4 mV)
     - 7 to 13 mV from -40 to 105 C
   * - Code searched at 27 C catches 50 fC at -40 C, 105 C, 1.62 V and 1.98 V
     - N at 3 / 1 / 4 of the four ends at tt / ss / ff, P at none, with
       flags 5.0 to 15.7 ns after the strike (met on the schematic)
   * - Pair area (own goal of 1200 um2)
     - 10170 um2

The latch resets must be released with a fast edge. A release spread over
100 ns turned the P latch over at ff, 1.98 V and 105 C (clamp bench, while
designing), and no row covers the edge rate. The benches drive both resets
from the trim search through sky130_fd_sc_hd__buf_2 cells.

The design notes (section 6) record the attempts on the drawn sensors and
the analysis of the P-sensor's excess current. The aligned-switching
tolerance of architecture section 3 is not characterised yet.
