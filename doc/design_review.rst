================================
TBICS Design Review Findings
================================

1 Scope
=======

The plan of the sensor pair was reviewed before design work by reviewers who
had only the requirements and the plan. Each finding below was worked through
as a concrete failing case. A second set of cases (C1 to C3) was found later by
reading the plan against the specification. The first circuit was then read
from its netlists and from the waveforms of its benches (V1 to V11), and its
budgets were recomputed on the measured wells (B1 to B5). The third and fourth
cuts of the sensors changed their topology, and were reviewed by a reviewer
who had only the specification, the revised plan and the revised netlists
(T1 to T10, from hand analysis and short operating points with the latches
in reset, so the latency and regeneration figures there are estimates). The
table gives the
fix and the testbench or run that covers each finding. Items whose covering
run is not built yet are listed in ``signoff/pending``.

2 Findings
==========

The findings, their severity, the fix and the covering run are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - 32 aligned flip-flops put 9 to 20 fC on the p-well, a 10 to 34 mV
       step against a threshold of a few mV.
     - serious
     - Locked hold row uses a 32-bit LFSR workload with NAND fanout. Aligned
       switching is characterised apart. Aggressor cells carry extracted
       junctions.
     - ``hold`` bench at every corner, printing the peak well step at the
       clock edges. The aligned-flip-flop sweep is not built (pending).
   * - R2
     - A trim that scales a weak-inversion current gives logarithmic steps,
       too small near 1111 and too large near 0001.
     - serious
     - Trim units drive a fixed res_high_po resistor under the replica, so
       each unit shifts the trip point by the same voltage.
     - ``make thresholds`` (trip point at all 15 codes, outside CI, recorded
       in the design notes). Hold on mismatch samples at the window ends is
       ``make window-hold``, written but not run yet (pending).
   * - R3
     - At ss and 105 C, node A and the overdrive left too little current
       for a 2 ns decision.
     - serious
     - Cascode isolates node A, a clamp holds A near the next stage's
       switching point, thresholds are referred to the sense gate.
     - ``detect`` bench at every corner, printing latency and node A slew.
       The ss, 105 C crossing is not run yet (pending).
   * - R4
     - The injector's fast return edge moves the other well by about 29 mV
       in its detect direction and sets the other flag.
     - serious
     - The return edge of each injector is a current-limited ramp of more
       than 3 us from a bias mirror.
     - ``inject`` bench at every corner, printing whether the other flag
       stayed clear on both edges.
   * - R5
     - A 3.6 um MIM plate injects about 50 fC, outside 32 to 48 fC.
     - serious
     - The drive level comes from a bandgap that INJ enables, through a
       ratio of like MIMs, so the charge no longer follows VDD and holds at
       the high-capacitance, 1.98 V and low-capacitance, 1.62 V crossings.
     - ``inject`` bench at the three corners with rows at 1.62 and 1.98 V
       (``inject_n_supply``, ``inject_p_supply``), printing the MIM value;
       ``inject_ref`` bench for the reference's start-up and phase margin;
       the nine crossings by ``make crossings``.
   * - R6
     - The AC-coupled sense gate is still settling when the search runs, so
       a part lands one code too sensitive.
     - serious
     - Every latch reset closes the restore switch from the sense gate to
       its replica. Benches start from a supply ramp and strike at least
       60 us after the search.
     - ``detect`` bench prints the sense gate offset from its replica at the
       end of the search and before the strike. The benches start the search
       40 us after the supply ramp, because a search 3 us after the bias
       started at ss landed the N-sensor at 1111. The ``powerup`` bench
       raises TEST 2 us after the supply ramp and compares the codes with a
       settled search at every corner (rows ``powerup_n``, ``powerup_p``).
   * - R7
     - 600 um2 of sensors is 31 % of a 1952 um2 block.
     - minor
     - Goal of 600 um2, ceiling of 800 um2.
     - Layout script's bounding box (layout not drawn yet, pending).
   * - R8
     - No fault shown in the CPU estimate.
     - minor
     - None needed.
     - Every bench prints its CPU time; CI prints its wall time.
   * - C1
     - After reset the sense gate has no DC path, so leakage drifts it by
       tens of mV over milliseconds and blinds the sensor or sets a flag.
     - serious
     - A permanent keeper biased at a small current ties the gate to its
       replica with a time constant of microseconds.
     - ``keeper`` bench at every corner: the gate returns within 1 mV of
       its replica 10 us after a 30 mV well step each way (rows
       ``keeper_n`` and ``keeper_p``). The ``detect`` bench holds the gate
       offset 60 us after the search within 1 mV (rows ``gate_offset_n``
       and ``gate_offset_p``).
   * - C2
     - The trim code returns to 0001 at every reset and no port reloads it,
       so a shipped part runs seven steps less sensitive than tested.
     - serious
     - The trim search has stored-code inputs and a load strobe. Loading
       applies both codes and resets both latches.
     - Logic testbench (load, then detection with the loaded code). The
       ``detect`` bench loads the searched codes for its charge bisection.
   * - C3
     - A clear soon after a large strike restores the sense gate while the
       well is still displaced, so the next 50 fC strike is missed.
     - serious
     - Clear holds both latch resets for 25 cycles (500 ns), five times the
       longest well-tie time constant.
     - ``detect`` bench: 150 fC, a prompt clear, then 50 fC on each well
       (rows ``redetect_n`` and ``redetect_p``).
   * - V1
     - Latency figures were quantized to 0.1 ns, because a ``meas`` result near 115 us keeps 7 significant digits.
     - minor
     - Every short interval is one trig-targ measure from the strike time, and a marker edge 1.5 ns after the N strike is read the same way as a known answer.
     - ``detect`` bench, row ``latency_measure`` (1.499 to 1.501 ns).
   * - V2
     - Latency 3.5 to 3.9 ns on the P-sensor and 2.28 ns on the N-sensor at ff. Node A idled 270 to 430 mV from regeneration and slewed on about 0.5 uA of surplus, while each clamp tail drew 0.6 uA.
     - serious
     - Sensors redesigned (see the design notes, latency attempts).
     - ``detect`` bench at every corner (rows ``latency_n``, ``latency_p``), node A slew printed.
   * - V3
     - The P mismatch misses were detections later than the 5 ns window.
     - minor
     - The window stays. Each sample prints its latency as a trig-targ difference beside its flag.
     - ``mismatch`` bench, figures ``n_latency_ns`` and ``p_latency_ns``.
   * - V4
     - The P trim range ended at the slow corner, and P codes spread over ten codes under mismatch.
     - serious
     - Sensors redesigned with the trip-setting devices sized for matching.
     - ``mismatch`` bench printing each sample's code; ``make thresholds`` at three corners.
   * - V5
     - A deck runner of the project's own repeated the sign-off command's corner set-up and figure reading.
     - minor
     - The runner and its tests are removed. The threshold sweep is a bench of ``signoff/tbics.toml`` with no row, run by ``make thresholds``.
     - ``make thresholds``.
   * - V6
     - A deck rerun by hand without the sign-off start-up file gave other device behaviour.
     - minor
     - Figures in the notes and README come from ``signoff run`` or ``signoff sim`` only.
     - Every figure names its run.
   * - V7
     - The activity peaks on the wells had no width and no node A figure.
     - serious
     - The hold bench prints the longest excursion beyond 10 mV, the number of such excursions, and node A's largest move toward its trip.
     - ``hold`` bench at every corner.
   * - V8
     - Bench event times were typed as literals in each measure window, and two benches read the searched code with the same lines.
     - minor
     - Event times are derived from each deck's parameters, and the code is read through one probe include.
     - Every bench.
   * - V9
     - A code searched at 27 C flagged with no strike at -40 C and missed 50 fC at 105 C on the N-sensor.
     - serious
     - Sensors redesigned so that the step and the remaining offset share one temperature behaviour.
     - ``make thresholds`` prints the trip per code at -40, 27 and 105 C. The ``drift`` bench loads the code searched at 27 C and 1.80 V at -40 C, 105 C, 1.62 V and 1.98 V and strikes each well with 50 fC (rows ``drift_n`` and ``drift_p``).
   * - V10
     - Both flags rose at the first latch release after power-up, before the bias had settled.
     - serious
     - The trim search holds both latch resets for 1600 cycles (32 us) after reset, and a search or load asked for meanwhile starts after the wait. The wait was 1024 cycles until the drawn N-sensor at ss was found to land at 1110 on a search that started while VB still settled.
     - ``detect`` bench rows ``powerup_clear_n`` and ``powerup_clear_p``; ``powerup`` bench rows ``powerup_n`` and ``powerup_p`` (TEST 2 us after the supply ramp gives the settled codes); logic testbench power-up cases.
   * - V11
     - The idle fixture's wells were 1.65 to 1.71 times lighter than the all-transistor block's, so every detect figure was optimistic.
     - serious
     - The lumped fixture carries the gate-edge sidewall and the transistors' body capacitance, calibrated against the all-transistor block.
     - ``calibrate`` bench at every corner, rows within 5 %.
   * - B1
     - The one-code back-off with 12 mV steps left the n-well threshold above what 50 fC drives at ss.
     - serious
     - Steps of 6 to 8 mV in the landing window and at most 4 mV of drift.
     - ``make thresholds`` at three corners; ``detect`` and ``mismatch`` latency.
   * - B2
     - Activity spikes rival a 50 fC strike on the n-well in amplitude.
     - serious
     - Node A regenerates after 0.3 to 0.4 fC, which rejects a sub-ns spike.
     - ``hold`` bench node A excursion on the calibrated fixture.
   * - B3
     - The quiescent budget failed at typical with a PTAT sense current and the clamp tails.
     - serious
     - Sense current flat over process and temperature near 1 uA, no clamp tail.
     - ``quiescent`` bench at tt.
   * - B4
     - The trim window could not hold process, temperature and 4 sigma of the P offset.
     - serious
     - Window of 11 steps, offset sigma at most 7 mV from the kit's mismatch coefficients.
     - ``mismatch`` bench codes; ``make thresholds`` steps.
   * - B5
     - An all-transistor fixture in every bench would take 190 to 270 CPU-minutes.
     - serious
     - It runs only in the calibration bench; the other benches use the lumped fixture matched to it within 5 %.
     - ``calibrate`` bench and CI wall time.
   * - T1
     - Trimmed at 27 C, the trip at a fixed code moves by up to 5.1 mV (N, 105 C) and -5.0 mV (P, -40 C) against the 4 mV budget, and the step spans 4.3 to 8.6 mV, because the ladders carry the bias block's PTAT current.
     - major
     - A temperature-flat ladder current and no built-in ln 8 term in the N reference, with a bench that searches at 27 C and runs hot and cold with that code. Not made yet.
     - ``make thresholds`` at three temperatures shows the drift; listed in ``signoff/pending`` (drift, flat-current).
   * - T2
     - 4.81 uA at tt with the nominal codes, and about 5.2 uA with one code less sensitive on each sensor, against 5 uA.
     - major
     - Halve the unit currents with twice the ladder resistance, a reference mirror of 16, and report the current at the searched code. Not made yet.
     - ``quiescent`` bench (4.99 uA at its code); the case at other codes is listed in ``signoff/pending`` (topology-findings).
   * - T3
     - The eight-finger B pull-up stops a hand-run P deck without the sign-off start-up file at tt, and the kit bins a multi-finger instance on its total width, so schematic and extraction may bin differently.
     - major
     - Every device that LVS compares is written with the fingering and size that the extraction gives, and the extracted netlist is what the rows simulate.
     - ``signoff run signoff/sense.toml`` (LVS and the extracted rows); the sign-off start-up file is always used (V6).
   * - T4
     - P latency at ss, -40 C and 1.62 V estimated at 2.2 to 2.6 ns, with about 0.4 uA into node A and a standard-threshold feedback device.
     - major
     - A wider sense unit in weak inversion, a low-threshold feedback device and clamp replica headroom. Not made yet.
     - ``detect`` bench latency rows (3.1 to 4.6 ns measured); listed in ``signoff/pending``.
   * - T5
     - Mismatch of the low-threshold clamp pair of the N-sensor (37 to 50 mV sigma) is wider than the 100 to 130 mV regeneration window, so a -2 sigma sample keeps too little regeneration charge against activity.
     - major
     - Clamp pair at 4 um2 or more each, common-centroid with the latch input, and the regeneration charge recorded per sample. Not made yet.
     - ``mismatch`` bench (16 samples at three corners) and ``make window-hold``; the per-sample regeneration charge is listed in ``signoff/pending`` (topology-findings).
   * - T6
     - At ss, -40 C and 1.62 V the P cascode bias collapses to 2 mV, the P clamp-level source carries 21 nA instead of about 40 nA, and the N clamp replica sits at 0.18 V.
     - minor
     - One-diode cascode bias with an offset, a longer clamp-level source and a shorter replica stack. Not made yet.
     - Listed in ``signoff/pending`` (topology-findings).
   * - T7
     - The P reference gives 22 % more current than the sense unit at equal gates, which leaves 16 mV (3.3 sigma) toward 1111 at ss.
     - minor
     - Remove the offset in the mirror, or move three units into the restore ladder. Not made yet.
     - ``mismatch`` bench codes at ss (1000 to 1011); listed in ``signoff/pending`` (topology-findings).
   * - T8
     - The P reference gate settles in 60 to 110 ns, against 80 ns of reset at each code of the search.
     - minor
     - The latch resets are held for 16 cycles (320 ns) at each code of the search.
     - ``detect`` bench on the extracted sensors: the searched codes equal the schematic's at tt and ss.
   * - T9
     - The N restore switch leaves about 1.4 mV on the sense gate during the 640 ns watch.
     - minor
     - A half-size dummy switch or a longer watch. Not made yet.
     - ``detect`` rows gate_offset_n and gate_offset_p read the gate 60 us after the search, not during the watch; listed in ``signoff/pending`` (topology-findings).
   * - T10
     - The sensors hold 1840 um of 0.35 um poly, about 2500 um2 at a 1.5 um pitch, twice the area goal, and it loads SR, VR and VB.
     - minor
     - The strings are drawn and extracted, so their loads are simulated. res_xhigh_po was not taken, because in ngspice it loses its temperature coefficient and can give a false operating point.
     - Area figure and extracted rows of ``signoff run signoff/sense.toml``.
   * - S1
     - After a power-down at ss, 1.62 V, -40 C the bias restarted 29 to 67 us late, and a held zero-current state was not left within 150 us.
     - serious
     - Kick device sourced at VSS, and a native-device DC start.
     - ``restart`` and ``restart_search`` benches.
   * - S2
     - At ss and -40 C one mismatch sample had no valid N code. The nominal part landed four codes above 0001.
     - serious
     - A poly chain in the reference diode's source moves every N landing three codes up.
     - ``mismatch_code_n_ss``, 48 samples.
