=====================
TBICS Design Notes
=====================

1 Design failures
=================

Each failure met during the design is listed with its cause and fix. Figures
are from the schematic unless a note says otherwise.

1.1 Monitored-block fixture
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The idle block failed its transient during the supply ramp
       (timestep too small on the p-well at 18 ns).
     - The kit's n+ to p-well diode (pw2nd_05v5) misbehaves in ngspice's
       transient as its junction passes zero bias.
     - Each lumped n+ or p+ junction is the drain of an off kit transistor
       whose terminals sit on the junction's node, which also carries the
       kit's own junction model with its gate-edge terms.
   * - The p-well wandered by up to 1.4 V with the rails held steady, and a
       single well diode of several hundred um2 failed the operating point.
     - The kit's p-well to deep n-well and substrate to deep n-well diodes
       carry a 900 pohm series resistance scaled by area, so ngspice holds a
       1e12 S branch beside femtofarads.
     - The fixture carries the two model cards without the series
       resistance, on the kit's own corner parameters, and splits each well
       junction into pieces of at most 40 um2.
   * - A scratch AC analysis of the fixture gave the p-well about twice the
       capacitance that its junctions add up to.
     - The kit diode shows a spurious conductance of 2^-16 S at exactly zero
       bias in the AC analysis.
     - Capacitance is read from the imaginary part of the current only.
   * - The n-well came out at an effective 0.95 pF (1.05 mV/fC, detect bench,
       tt), above the 0.6 to 0.9 pF budget.
     - The budget left out most of the p-well to deep n-well junction that
       the n-well also sees.
     - Taken as measured. A strike on the n-well gives 0.98 mV/fC at the
       P sense gate against 1.30 mV/fC on the N side (detect bench, tt).
   * - The LFSR workload moved the p-well by up to 29 mV and the n-well by
       up to 49 mV at the clock edges, against an 8 mV budget (hold bench).
     - Every flip-flop's clock inverters switch together on each edge, and
       the 2 ohm rails bounce. The peaks were read as maxima; their
       waveform was not examined.
     - None needed so far: neither sensor flags at any corner under the
       workload, which suggests that the peaks are short against the
       latch's decision time. The hold bench prints the peaks.

   * - The idle fixture's wells were 1.65 to 1.71 times lighter than those
       of the block with all 256 cells at transistor level (0.64 against
       1.08 pF on the p-well at tt), so every detect figure was optimistic.
     - The lumped junctions (w = 0.42) put nearly the whole perimeter on the
       field side (0.037 fF/um) instead of the gate side (0.238 fF/um), and
       the transistors' own body capacitance was left out.
     - Each well is loaded by three wide kit transistors with their gates on
       the rails, whose width is half the gate-edge width of the junctions
       they carry, so that BSIM splits the perimeter right and the channel
       area adds the body capacitance. The calibration bench holds both
       lumped variants within 2.3 % of the all-transistor block at the three
       corners (``calibrate`` bench).
   * - The first calibration run took 108 s of analysis time.
     - The default sparse solver spent most of it reordering, with gmin
       stepping, on the 256-cell block.
     - The calibration deck uses KLU, which brings it to 11 to 25 s. It runs
       no noise analysis, which KLU would break.

1.2 Benches
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Detect flags read as the raw flag voltage, and files named ``half``
       appeared in the run folder.
     - In an ngspice ``let`` line, ``>`` is output redirection.
     - Comparisons use ``gt`` and ``lt``.
   * - The charge bisection lost its bounds after the first step.
     - Vectors belong to the plot of their analysis and are gone after
       ``reset`` and a new ``tran``.
     - The bounds are kept in variables (``set``).
   * - The detect bench took 4.6 minutes at typical.
     - ngspice caps the time step at the print step, which was 1 ns over
       96 us.
     - Print step 10 ns, maximum step 50 ns. Strikes and edges are still
       resolved by the sources' breakpoints.
   * - A bench with the trim search took 81 s at typical for 40 us.
     - The 50 MHz clock was an analog pulse into an adc_bridge, which gave the
       analog solver four breakpoints in every period.
     - The harness makes the system clock with a digital oscillator (d_osc)
       that feeds only the logic, and the same bench takes 6 s.
   * - A 50 fC strike left no trace on the well once the clock was digital.
     - ngspice sets no breakpoint for an exp source, and with 50 ns steps the
       150 ps pulse fell between two time points.
     - Each strike carries a marker source whose corners run through the
       pulse, so the steps land on it.
   * - The inject bench's run was voided by a checkvalid warning.
     - In an ngspice ``if`` condition a name built as ``mim_{$side}_ff`` is
       not expanded, although ``let`` and ``meas`` expand it.
     - The value is copied to a plain vector before the ``if``.
   * - ``make thresholds`` stopped at ss on a fatal BSIM parameter check of a
       bias device.
     - The bench runner gave ngspice no start-up file, so the kit ran without
       HSPICE compatibility, and it left out the corner's specialised cells
       and linear resistor models.
     - The runner was then given the start-up file and the corner files. It
       has since been replaced by a bench of ``signoff/tbics.toml`` run by
       ``signoff sim``.
   * - A failed start-up measure voided the startup run instead of failing it.
     - A measure that other lines use must be listed as allowed to fail.
     - The bench lists ``start`` in ``may_fail`` and prints
       ``bias_started = 0``.
   * - The threshold sweep at three temperatures ran every pass at the
       corner's temperature.
     - ``reset`` returns the circuit to the deck's temperature, so an
       ``option temp`` placed before it is lost.
     - Each pass calls ``reset`` first and then sets the temperature.
   * - The hold bench counted no excursion beyond 10 mV on the p-well,
       although the saved waveform held 51 of them (hold bench, tt).
     - Each width was taken as the difference of two ``when`` results near
       115 us, which keep 7 digits, so a 0.1 ns excursion read as zero width.
     - Each width is one trig-targ measure.

   * - The block bench of ``signoff/sense.toml`` gave no value at any corner
       once the injectors had their reference (CI run).
     - The deck includes every block that is not a cell of that
       configuration by hand, and the new reference block was missing.
     - ``benches/block.sp`` includes ``spice/inject_ref.sp`` as well.
   * - Once the reset between codes lasted 320 ns, two ss mismatch samples
       gave no valid code, and the power-up bench read the settled search
       before it could end (``signoff run signoff/tbics.toml``).
     - The benches stopped the search's clock at 55 us and the power-up
       bench ended at 56 us, while the longest search now ends 15 us after
       TEST at 42 us.
     - The clock stops at 58 us and the power-up bench runs to 60 us.
   * - The injector noise bench printed no charge figure at its first run.
     - After ``noise`` the current plot is the noise plot, so the level
       taken from the operating point was no longer a vector there.
     - The level is kept in a variable (``set``) before the noise analysis.
   * - The restart_search bench's first run ended in errors and printed no
       row figure.
     - The fresh codes were kept as vectors, which belong to the plot of
       the first transient and are not seen from the next one.
     - They are kept in variables (``set``), as the injector noise bench
       does.
   * - ``make datasheet-plots`` stopped after its first ``signoff sim``, so
       the waveform run and the drawing did not follow.
     - ``signoff sim`` exits non-zero while a row of its benches is missed,
       and the detect rows are missed at ss.
     - Not mended in the target. The waveform run and the drawing script
       were run by hand after it, as the target lists them.
   * - The N latency at tt moved from 4.49 to 4.69 ns in the CI run that
       followed the bias's new start-up, with the same codes, gate offsets
       and smallest caught charge.
     - The detect bench's 50 ns step limit. With steps of at most 2 ns the
       deck gives 4.688 ns on the previous bias and 4.687 ns on the new one
       (hand runs of the tt deck with the sign-off start-up file), and the
       bias nodes do not move during the strike.
     - None in the bench yet. The documents give the CI run's figure, which
       is 4.74 ns at tt since the source chain of section 7, against
       4.72 ns with steps of at most 2 ns.

1.3 Bias and injectors
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every ss ramp run failed.
     - An nfet W=0.42 L=20 gives NaN at zero bias in the ss models at
       -40 C, and the operating point at VDD = 0 failed.
     - W=0.5 for that diode, and the startup bench starts with ``uic``.
   * - With a steady supply the reference stayed at zero current for more
       than 2 ms at tt and ss.
     - The first start-up had only the capacitive kick of the supply ramp.
     - XN12 pulls gate_p down while the cascode lines sit at their
       zero-current levels, and stays off once the reference runs.
   * - casc_p took about 8 us to settle at ss after start-up.
     - 25 nA discharging about 200 fF.
     - XN11 holds casc_p low during the kick.
   * - After a power-down at ss, 1.62 V and -40 C the bias reached 90 % of
       its current 29 us (20 us off) and 67 us (200 us off) after the
       supply returned, so the sense gate bias was 627 mV off when the
       search's hold ended. The search then reported N 1001, or N
       defective, and DET_N set with no strike. A zero-current state held
       with the supply steady was not left within 150 us at ss and took
       44 us at tt (restart and restart_search benches, ``signoff sim``).
     - gate_n keeps about 0.4 V through the off time at -40 C. XN10 had its
       source on gate_n, so the kick lost that much drive, and XN9, partly
       on, emptied kick. XN12 drew its source current through the long
       diode XN6, so it acted as a source follower and passed pA.
     - XN10's source moved to VSS. XN12 gave way to a DC start in which a
       native device pulls the node start low while the core carries no
       current, XP13 then charges kick, and XP14, a core mirror, holds
       start at VDD once the core runs. It draws 9 nA at tt (quiescent
       4.976 uA). Every return now reaches 90 % before the end of its 1 us
       ramp at tt, ss, ff and 16 crossings.
   * - The first DC start fed gate_n from an hvt PMOS. A held zero-current
       state took 48 us to leave at fs, -40 C, and BIAS_N rose by 7.5 % at
       ss, 1.62 V, 105 C and by 47 % at 1.98 V (a deck of the bias alone
       against the previous bias, ``signoff sim``).
     - The native device passes only 30 pA at fs and -40 C, start had to
       fall about 1 V into the 3.5 pF of gate_n, and XP14 pulled it back as
       soon as the core drew current. The hvt PMOS leaks into gate_n in the
       ss models at 105 C, and its W=0.42 L=1 bin fails the model checks
       there.
     - XP13 is a regular PMOS of L=0.15 that charges the 21 fF kick node,
       so XN10 starts the core, and its leakage goes to XN9 rather than the
       core. The held state is left within 9.3 us at ss, -40 C and 18.8 us
       at fs, -40 C, and the core currents stay within 0.1 % of the
       previous bias's at 19 corners.
   * - The startup bench read the fast-ramp BIAS_P 2 % low until 100 us and
       one sample at 66 nA on the slow ramp's breakpoint, at tt, 1.62 V,
       -40 C and fs, -40 C, while every node voltage and the load device's
       drain current stayed steady.
     - Trapezoidal steps left the ammeter's branch current ringing.
     - The startup bench takes Gear steps.
   * - With the new start-up, sample 6 of the 16 at ss, 1.62 V, -40 C
       searched to N defective with code 0001 (CI run, extracted), and the
       mismatch_code_n row failed. The nominal codes did not move.
     - The start-up's added devices sit ahead of the sensors in the netlist,
       so the fixed-seed draws of the sensors changed. The new set holds a
       sample whose N latch sits about four codes more sensitive than the
       nominal part, and the N trim range has no code left for it at ss.
     - The N reference diode's source chain moves every N landing three
       codes toward 1111 (section 7), and every sample gets a valid code.
   * - The restart bench's first cut judged each run against its own final
       current, so a bias left at zero current passed. The planted fault
       with XP14's gate on gate_n showed it.
     - The 90 % target came from a current that never rose.
     - Every run is judged against the current and sense gate levels
       settled after the fresh ramp of the first run.
   * - At ff and 105 C the injector's drive node sat at 1.01 V.
     - An L=0.15 PMOS switch leaked 0.3 uA against the slow return mirror.
     - L=0.35 on both fast switches.
   * - BIAS_N gave only 80 nA at ss.
     - The PMOS output cascode had no headroom.
     - A wider cascode (W=16 L=0.5) and an L=40 diode in two parts.
   * - The injected charge followed C_mim times VDD, so high capacitance at
       1.98 V gave about 52.6 fC and low capacitance at 1.62 V about 30.9 fC.
     - The drive was a rail-to-rail step from VDD.
     - The drive level comes from a bandgap on the kit's vertical PNP that
       INJ enables, through a ratio of like MIMs, so the charge lands 2 to
       15 us after the INJ edge. Both charges stay within 32.8 to 46.9 fC at
       the three corners and nine crossings at both supply ends (inject
       bench, ``signoff sim``).
   * - The reference came up at 1.59 V at ff and 105 C.
     - The start-up pull-up beat its own detector, so it never let go.
     - A three-device pull-up and a detector on the core current.
   * - The reference did not start from a slow enable at ss and -40 C.
     - The PNP emitters kept their charge while off, which hid the off
       state from the start-up.
     - They are emptied while the reference is off. A slow enable at the ff,
       -40 C crossing still leaves it at 343 mV (listed as pending).
   * - The N injector's return switch set DET_N with no well step.
     - Toggling at the charge edge, it kicked its sink stack, which sits on
       the sensor's bias line.
     - The switch follows INJ instead.
   * - The P replica of the drive limiter had no headroom.
     - Its body sat at VDD, which raised the narrow device's threshold.
     - Replica and limiter sit in an n-well tied to the reference.
   * - DET_N or DET_P was often high 5 to 20 ns before the injector's
       drive moved, with no well step, on the drawn sensors and on the
       schematics (inject bench at tt, ss and ff, ``signoff sim``).
     - No path from the injector. The charge edge is timed inside the
       injector, so no source breakpoint lands near it, and the bench took
       50 ns trapezoidal steps up to it. The trimmed latch flipped inside
       the one 14 ns step before the edge. Over the 50 ns before that step
       VDD, BIAS_N, BIAS_P, the well and the sense gate moved by less than
       1 uV and node A by 3 uV (hand run of the bench's deck at tt and
       1.80 V, drawn sensors). With 5 ns trapezoidal steps the drawn sensors
       held, but the schematic N-sensor still flipped 2 ns before the edge.
     - The bench takes Gear steps of at most 5 ns. Hand runs of the tt,
       1.80 V deck with trapezoidal steps of 2 ns (drawn) and 1 ns
       (schematic) give the same flag times within 1 ns, all after the well
       step. No flag now rises early
       at tt, ss and ff at either supply end on the drawn sensors, and each
       comes 6 to 15 ns after the drive edge. At ff and 105 C the charge is
       33 to 34 fC, and the N-sensor misses it at 1.98 V and the P-sensor
       at 1.62 V.

The detect bench at tt on the drawn sensors, run once with its steps held
to 5 ns as well (``signoff sim`` in a scratch copy), gave the same codes,
latencies and smallest caught charges to every printed digit, because its
strike sources place breakpoints at each event. The hold, mismatch, drift
and powerup benches keep 50 ns steps and were not rerun that way.

The noise of the injector reference was estimated by ``.noise`` on the
enabled reference with the N injector's reservoir on its output, integrated
from 1 Hz to 10 GHz (``make inject-noise``, schematic). The integral over
the reservoir's band includes its kT/C. The level carries 1.43 / 1.23 /
1.75 mV rms at tt / ss / ff on 1.25 V, which would move a 40 fC charge by
0.046 / 0.040 / 0.056 fC rms, against the 8 fC of the charge window. The
injector switches and the rest of the clocked injector were not in this
run, so the figure is an estimate of the level's part only.

1.4 Sensors
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first cut took 6.4 ns from strike to flag.
     - With the source in triode, node A idled at VDD and had to fall by a
       PMOS threshold before the next stage moved.
     - A differential-pair clamp holds node A near the next stage's
       switching point.
   * - Mirror ratios came out far from their W/L ratios.
     - Devices of different sizes do not scale in the kit models (W=3 L=1
       from a W=0.5 L=4 unit gave 9 instead of 24).
     - Ratios are set by simulation and checked at three corners.
   * - The P-sensor flagged at every code after reset.
     - Pulling node A to a rail in reset let the clamp overshoot into detect
       on release.
     - Reset opens the source of the first stage and holds its output, and
       node A stays at its clamp level.
   * - Every measure on ``v(det)`` failed in a threshold sweep.
     - A ``.meas`` result named ``det`` shadowed the node.
     - Measures are named apart from nodes.
   * - In the whole circuit at tt, the N-sensor landed at 0110 and missed
       50 fC, and the P-sensor landed at 1110 and then flagged with an idle
       well (detect bench, first cut).
     - The replica node is fed 40 nA and takes about 1 us to settle after a
       code step, against the search's 80 ns reset, so each code was
       judged against the previous code's replica.
     - The trim now sets the latch's reference branch and leaves VB alone,
       the trim units are steered between the reference and a rail rather
       than switched off, the cascode has its own bias stack and VB carries
       a 100 fF MIM. The sense gate now follows VB within 2 to 3 mV during
       the search.

   * - At ss the P sense gate sat 150 to 230 mV from VB after the search,
       and the P-sensor landed at 1111 (detect bench, ss).
     - The PMOS restore switch could not pass VB, which is 0.61 V at ss and
       -40 C. The PMOS keeper was biased below VB and had no headroom at
       1.62 V, so nothing held the gate.
     - The restore switch is a transmission gate, and the keeper is an NMOS
       whose gate sits one Vgs above VB on a diode fed a few nA from the BIAS
       line. The keeper bench shows the gate back within 0.62 mV of VB
       10 us after a 30 mV step at every corner.
   * - At ss the N-sensor landed at 1111 and missed 50 fC (detect bench).
     - The bias takes about 9 us to start at ss after the supply ramp, and
       the search began at 12 us while VB was still moving.
     - Every bench starts the search 40 us after the supply ramp. A search
       started 2 us after the bias starts is listed as pending.

   * - The third cut's N trip drifted 10 to 13 mV from -40 to 105 C at a
       fixed code, against 4 mV (thresholds bench, tt, emulated wells).
     - Both the trim unit and the sense current come from the bias block's
       PTAT current, so the steps grow from 6.2 to 9.3 mV over temperature.
     - None yet. A flat step needs a unit current with a CTAT part; the
       obvious Vgs over R source needs about 20 Mohm of poly.
   * - The third cut's sense devices were in moderate inversion: about 46 to
       50 mV per e-fold on the NMOS and 58 mV on the PMOS near 1 uA, so a
       30 to 40 mV gate step gave only 1.7 to 2 times the idle current
       (estimates from scratch decks during design, not sign-off figures).
     - Weak inversion at 1 uA needs a W/L that loads the sense gate; wider
       N units (w = 2) cut the coupling from 0.79 to 0.75 mV/fC and made the
       latency worse.
     - Kept at W/L 8 (N) and 12 (P); the latch, not the sense device, is the
       part that is redesigned next.
   * - A mirror of the latch input current fed back into node A gave no
       regeneration gain (scratch strike deck, N).
     - At tens of nA its gate node is slow, and A's falling edge couples
       into it.
     - Dropped.
   * - A long-channel pull-up on B held B for nanoseconds (P, detect bench,
       4.8 ns).
     - Its channel coupled tens of fF into B.
     - Two short units mirrored from one NMOS unit.
   * - The keeper residual rose to 2.1 mV (N) and 1.3 mV (P) after the
       replica feed was halved (keeper bench).
     - The keeper's gate drive halved with it.
     - The keeper devices were shortened from L = 8 to L = 4. The N keeper
       still left 1.21 mV at ss and -40 C and went to L = 2, which leaves
       0.16 mV there (keeper bench).

   * - The N clamp gate sat at 0 V at ss and tt, and node A idled about
       0.6 V from the trip (third cut).
     - Two standard PMOS gate drops do not fit under 1.62 V.
     - The clamp follower and its twin are low-threshold PMOS.
   * - DET_N rose at the reset release at ff with a minimum-length latch
       input.
     - At 1.98 V its drain voltage moved its threshold away from the diode
       that sets the clamp level.
     - L = 0.2. Longer devices were slower at ff.
   * - A stronger B pull-down (800 nA) or a wider latch input made the N
       latch slower at ff.
     - Both widen the idle-to-trip distance or add to B's capacitance.
     - Rejected.
   * - The P clamp level came out far from its target.
     - A stack of n copies of the latch input stands for that device at n
       times the current, not a fraction of it.
     - The replicas were resized on that basis.
   * - A P latch that fed the input current straight back into node A
       landed the search four codes less sensitive and missed 50 fC.
     - After a detection node A sat near VDD and fell too slowly in the
       80 ns step reset, so codes re-latched on release.
     - Rejected for now.
   * - In the clamp bench the P-sensor flagged at ff, 1.98 V and 105 C on
       the release of reset at every code tried but 1000.
     - The bench released reset over 100 ns. While the reset's B pull-up
       lets go, the latch input already conducts with node A near its
       idle level, and B falls far enough to turn the latch over.
     - The bench drives reset with 1 ns edges, as the trim search's driver
       does. The P latch's sensitivity to a slow reset edge is listed in
       ``signoff/pending``.
   * - The first drawn cut missed 50 fC on both extracted sensors at tt,
       and the N search landed three codes less sensitive than on the
       schematic.
     - Reset and trim lines ran beside the bias and reference lines, and
       every release kicked VR, SR, VCAS and VQ by 25 to 73 mV. The latch
       nodes also carried several times their devices' capacitance.
     - Shielded and regrouped wiring, and a longer reset between codes
       (section 6). The extracted latches stay slower than the schematic's.
   * - At ss, 1.62 V and -40 C the search ended a mismatch sample's
       N-sensor defective (CI run, extracted).
     - The nominal part landed four codes above 0001, where the PTAT step
       is 5.7 to 6.1 mV, so no code was left for a sample about four codes
       more sensitive.
     - A poly chain in the source of the reference diode moves every N
       landing three codes toward 1111 (section 7).

1.5 Trim search
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A load was lost in the testbench.
     - Inputs changed exactly on a clock edge.
     - The testbench drives inputs 3 ns after an edge.
   * - A TEST held high through reset still started a search.
     - Only the last flop of the edge detector was reset high.
     - All three flops reset high.
   * - The Verilator library was built under a hidden name, and a failed
       build passed.
     - vlnggen names the library after the first source ending in .v and
       exits 0 on a failed build.
     - The wrapper is linked in as trim_search_cosim.v, the old library is
       removed first and the new one looked for afterwards.
   * - On the drawn sensors the search stepped past codes that hold.
     - Node A and the reference lines need 100 to 300 ns to recover from a
       flag and a code step, and the reset between codes lasted 80 ns.
     - The reset between codes lasts 16 cycles (320 ns).
   * - At ss the drawn N-sensor landed at 1110 on a search asked for 2 us
       after the supply ramp, against 0101 on a settled search (CI run).
     - The bias started about 15 us after the ramp and VB settled on its
       capacitor some 15 us later, so the search that began once the
       20.5 us wait was over judged each code with the sense gate still
       rising.
     - The wait after reset lasts 1600 cycles (32 us).

2 Trim steps
============

The trip point of each sensor at every code, gate-referred and positive
toward the detect side, was taken by ``make thresholds`` (``signoff sim``,
thresholds bench) at tt and 1.80 V on the schematic of the third cut, with
the bias block in place, at -40, 27 and 105 C. The fourth cut changed only
the latches, which do not set the trip. The bench ramps the well, so
its trip reads a few mV above the static one. The steps and the drift are
the figures to read. At 27 C the N step is 7.4 to 8.4 mV from 1101 down to
0001. The P step is 6.3 to 7.5 mV from 1101 down to 0111, but 12.5 mV from
0111 to 0110 and 3.8 mV from 0101 to 0100, where the binary weights of its
units part. Both sensors cross zero near the middle of the range. The drift at a fixed code is 7 to 13 mV from -40 to
105 C, against the 4 mV budget, because the step follows the bias block's
PTAT current.

Both tables of this section were taken before the N-sensor's reference
diode gained its source chain (section 7). Since then each N code has the
trip that the tables give for the code three steps less sensitive, and the
P-sensor is unchanged.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Code
     - N -40 C (mV)
     - N 27 C (mV)
     - N 105 C (mV)
     - P -40 C (mV)
     - P 27 C (mV)
     - P 105 C (mV)
   * - 1111
     - -48.5
     - -55.7
     - -62.9
     - -21.0
     - -27.4
     - -39.9
   * - 1110
     - -38.0
     - -44.0
     - -49.8
     - -13.4
     - -18.1
     - -27.7
   * - 1101
     - -31.3
     - -35.9
     - -39.8
     - -8.1
     - -10.9
     - -17.4
   * - 1100
     - -24.8
     - -27.5
     - -30.1
     - -2.9
     - -3.4
     - -8.3
   * - 1011
     - -18.6
     - -20.0
     - -20.4
     - 2.4
     - 3.9
     - 1.6
   * - 1010
     - -12.3
     - -12.2
     - -10.7
     - 7.6
     - 10.3
     - 10.9
   * - 1001
     - -5.8
     - -4.6
     - -1.5
     - 12.8
     - 17.2
     - 19.8
   * - 1000
     - 0.5
     - 3.1
     - 7.6
     - 18.5
     - 24.4
     - 28.8
   * - 0111
     - 6.6
     - 10.9
     - 16.8
     - 23.4
     - 31.1
     - 38.0
   * - 0110
     - 12.7
     - 18.3
     - 25.4
     - 32.2
     - 43.6
     - 50.4
   * - 0101
     - 18.9
     - 25.9
     - 33.7
     - 38.2
     - 49.9
     - 58.5
   * - 0100
     - 25.0
     - 33.4
     - 41.8
     - 42.3
     - 53.7
     - 68.8
   * - 0011
     - 31.0
     - 40.9
     - 49.5
     - 47.8
     - 61.3
     - 76.3
   * - 0010
     - 37.0
     - 48.4
     - 57.0
     - 51.9
     - 68.5
     - 83.7
   * - 0001
     - 43.1
     - 55.9
     - 64.3
     - 56.5
     - 73.2
     - 93.3

The same bench was run at ss, 1.62 V and ff, 1.98 V on the fourth cut, each
at -40, 27 and 105 C. The table below gives the trip at each code at the
corner's own temperature (``signoff sim signoff/tbics.toml thresholds``,
schematic). At ss and -40 C the N step is 5.8 to 6.6 mV and the P step 4.6
to 5.4 mV, with 9.7 mV from 0111 to 0110 and 2.5 mV from 0101 to 0100. At ff
and 105 C the N step is 7.8 to 14.9 mV and the P step 8.3 to 12.5 mV, above
the 6 to 8 mV that the budget needs, because the step follows the bias
current and the poly resistance. The N trip at 1111 at ff and 105 C was not
reached within the bench's ramp.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Code
     - N ss -40 C (mV)
     - P ss -40 C (mV)
     - N ff 105 C (mV)
     - P ff 105 C (mV)
   * - 1111
     - -50.7
     - -14.3
     - none
     - -57.3
   * - 1110
     - -37.5
     - -4.4
     - -69.2
     - -44.8
   * - 1101
     - -30.9
     - 0.2
     - -66.5
     - -32.5
   * - 1100
     - -24.6
     - 5.3
     - -54.9
     - -20.4
   * - 1011
     - -18.1
     - 10.3
     - -40.0
     - -10.6
   * - 1010
     - -11.9
     - 15.3
     - -27.1
     - 0.0
   * - 1001
     - -5.7
     - 20.7
     - -14.8
     - 11.5
   * - 1000
     - 0.3
     - 25.5
     - -2.7
     - 20.7
   * - 0111
     - 6.4
     - 30.7
     - 8.1
     - 31.5
   * - 0110
     - 12.4
     - 40.4
     - 19.0
     - 41.1
   * - 0101
     - 18.4
     - 45.5
     - 32.2
     - 50.5
   * - 0100
     - 24.3
     - 48.0
     - 44.8
     - 60.0
   * - 0011
     - 30.1
     - 52.9
     - 53.6
     - 70.2
   * - 0010
     - 36.0
     - 57.7
     - 64.0
     - 78.5
   * - 0001
     - 41.8
     - 62.4
     - 71.8
     - 86.8

The drift bench checks the trimmed part at the ends of its range with the
code it would get on a tester. Within one ngspice run it searches at 27 C and
1.80 V with the process models of the corner, then powers up again at each
end (-40 C and 105 C at 1.80 V, 1.62 V and 1.98 V at 27 C) and loads the
searched codes. The quiet window opens 1 us after the load, once the 500 ns
latch reset is over, and each well is struck once with 50 fC, the p-well
1.5 us into the window and the n-well 1 us later. The corner's header sets the temperature and the vdd
parameter after the deck's own, and ``reset`` returns to the header's
temperature. Each run therefore sets its supply by ``alterparam`` before the
reset and its temperature by ``option temp`` after it. A probe resistor with
a known temperature coefficient reads back -40, 105 and 27 C in the end runs
and 27 C in the search. A scratch deck of one NMOS and one PMOS gave the
same drain currents with ``option temp`` after a reset as with the header's
temperature (``signoff sim --at temp=-40,105`` at tt).

The bench was run with ``signoff sim`` at tt, ss and ff, once on the
extraction of the drawn sensors and once on their schematics. The table
gives the searched codes, the ends at which each sensor both held and caught
50 fC within 5 ns, and the latency from the strike current peak at each end.
Both sensors held at every end with the searched code read back, in every
run. The 5 ns window opens at the strike, 18 ps before the current peak, so
the P flag at 4.99 ns (ff, -40 C, extracted) falls outside it.

.. list-table::
   :header-rows: 1
   :widths: 16 14 10 10 25 25

   * - Run
     - Codes N / P
     - Ends N
     - Ends P
     - Latency N at -40 C / 105 C / 1.62 V / 1.98 V (ns)
     - Latency P at -40 C / 105 C / 1.62 V / 1.98 V (ns)
   * - tt, extracted
     - 0110 / 1001
     - 3
     - 0
     - 3.61 / 7.40 / 4.67 / 4.81
     - 7.67 / 8.96 / 10.13 / 7.71
   * - ss, extracted
     - 0110 / 1010
     - 1
     - 0
     - 4.82 / 9.25 / 6.12 / 6.13
     - 8.85 / 7.41 / 9.79 / 7.65
   * - ff, extracted
     - 0110 / 1001
     - 4
     - 0
     - 2.58 / 4.61 / 3.14 / 3.19
     - 4.99 / 6.19 / 6.86 / 5.19
   * - tt, schematic
     - 0110 / 1001
     - 4
     - 4
     - 1.32 / 2.58 / 1.66 / 1.63
     - 2.85 / 3.34 / 3.69 / 2.89
   * - ss, schematic
     - 0110 / 1010
     - 4
     - 4
     - 1.82 / 3.75 / 2.37 / 2.31
     - 3.46 / 3.17 / 3.95 / 3.07
   * - ff, schematic
     - 0110 / 1001
     - 4
     - 4
     - 0.91 / 1.45 / 1.18 / 1.13
     - 1.92 / 2.25 / 2.49 / 1.96

The 7 to 13 mV drift of the trip does not cost a false flag or a missed
strike on the schematics. On the drawn sensors the misses are the slow
decision of the latency rows (section 3), which is slowest at 105 C for the
N-sensor. Rows ``drift_n`` and ``drift_p`` are not met and stand in
``signoff/pending``.

3 Latency attempts
==================

The latency rows are not met. Each attempt is recorded with the run that
measured it.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Attempt
     - Circuit
     - Result
   * - 1
     - Current comparator at node A with a PMOS source, a differential-pair
       clamp holding A near the next stage's trip point, trim on VB.
     - N 2.64 ns tt, 3.27 ns ss, 3.57 ns ff; P 3.47 ns tt (scratch unit
       bench during design with a 0.75 pF ideal well, not kept).
   * - 2
     - Trim moved to the reference side, steered units, own cascode bias;
       P restore as a transmission gate and an NMOS keeper.
     - N 1.78 ns tt, 1.98 ns ss, 2.28 ns ff; P 3.68 ns tt, 3.88 ns ss,
       3.48 ns ff (detect bench in ``signoff run``, schematic).
   * - 3
     - Third cut. N: the reference diode's source rides on a res_high_po
       string that the trim units feed, so each unit moves the trip by the
       same voltage; the clamp pair and its tails are replaced by a PMOS
       follower that carries the reference's surplus. P: the restore level
       and the reference gate hang from one shared replica through two equal
       res_high_po ladders, a unit per step, and an NMOS follower clamps
       node A. Both on the calibrated fixture.
     - N 2.36 ns tt, 3.11 ns ss, 2.49 ns ff, 50 fC caught at every corner;
       P 4.70 ns tt, 50 fC missed within 5 ns at ss and ff (detect bench,
       ``signoff sim``, schematic). The latch turns over 0.4 V (N) and
       about 150 mV past its static point (P) below where the clamp holds
       node A, and its second stage runs at tens of nA.
   * - 4
     - Fourth cut of the latches on the third cut's front ends. N: the
       clamp follower and its twin are low-threshold PMOS on one bias
       chain, so node A idles a log ratio of currents from the trip; a
       wider, short xmd against a 60 to 200 nA pull-down, and a
       low-threshold feedback device. P: the B pull-up is eight short
       fingers at 400 nA, with the clamp level taken from one copy of its
       diode.
     - N 1.87 ns tt, 2.33 ns ss, 1.73 ns ff; P 3.45 ns tt, 4.55 ns ss,
       3.07 ns ff, 50 fC caught at every corner by both (detect bench,
       ``signoff sim``, schematic). The quiescent current rose to 4.97 uA
       at tt against 5 uA. At ss the N stage still spends 1.3 ns charging
       B to where the feedback device starts, and the P latch turns over
       about 200 mV above node A's idle level.

4 Corner crossings
==================

The shortest bench of each block (startup, keeper, detect and inject) was
run once at the nine crossings of ``benches/extended/extended.toml`` with
``signoff sim`` on the schematic of the fourth cut, outside CI. The inject
bench ran at 1.62 and 1.98 V at each crossing. The table gives the detect
and keeper figures. The bias started at every crossing (startup bench).

.. list-table::
   :header-rows: 1
   :widths: 22 10 13 14 14 14 13

   * - Crossing
     - Codes N / P
     - 50 fC caught N / P
     - Latency N / P (ns)
     - Smallest caught N / P (fC)
     - Caught after 150 fC N / P
     - Keeper N / P (mV)
   * - ss, 1.62 V, 105 C
     - 0110 / 1001
     - yes / no
     - 4.33 / none
     - 45.3 / 56.3
     - yes / no
     - 0.12 / 2.38
   * - ff, 1.98 V, -40 C
     - 0101 / 0111
     - yes / yes
     - 1.12 / 2.61
     - 21.9 / 35.9
     - yes / yes
     - 0.00 / 0.01
   * - ff, 1.62 V, 105 C
     - 0110 / 1000
     - yes / yes
     - 1.71 / 4.49
     - 25.0 / 48.4
     - yes / no
     - 0.01 / 0.12
   * - sf, 1.80 V, -40 C
     - 0110 / 1001
     - yes / yes
     - 1.24 / 3.48
     - 18.8 / 39.1
     - yes / yes
     - 0.00 / 0.01
   * - sf, 1.80 V, 105 C
     - 0111 / 1001
     - yes / yes
     - 1.75 / 4.42
     - 23.4 / 46.9
     - yes / yes
     - 0.02 / 0.92
   * - fs, 1.80 V, -40 C
     - 0100 / 1000
     - yes / yes
     - 2.21 / 3.69
     - 32.8 / 42.2
     - yes / yes
     - 0.09 / 0.01
   * - fs, 1.80 V, 105 C
     - 0101 / 1000
     - yes / yes
     - 4.85 / 4.51
     - 50.0 / 50.0
     - no / no
     - 0.04 / 0.99
   * - ss, 1.62 V, -40 C, passives low
     - 0101 / 1001
     - yes / yes
     - 1.85 / 4.53
     - 21.9 / 48.4
     - yes / yes
     - 0.01 / 0.00
   * - ff, 1.98 V, 105 C, passives high
     - 0110 / 1000
     - yes / yes
     - 2.30 / 3.72
     - 34.4 / 37.5
     - yes / yes
     - 0.03 / 1.12

The injected charge lay within 32.8 to 46.9 fC at every crossing and both
supply ends (N 32.8 to 45.7 fC, P 33.7 to 46.9 fC).

Two cases fail at the hot end. The P-sensor does not catch 50 fC within
the 5 ns window at ss, 1.62 V and 105 C, where its slow decision (section 3)
meets the smallest well step. The P keeper leaves the sense gate 0.9 to
2.4 mV off its replica at 105 C on the ss, sf, fs and passives-high
crossings, against the 1 mV row, because the junction leakage of the
restore gate's switches grows against a keeper biased at a few nA. Both are
kept as rows of the project's own at 105 C on every corner
(``detect_p_hot`` and ``keeper_p_hot``) and stand in ``signoff/pending``.
The N latency also reaches 4.3 to 4.9 ns at ss and fs at 105 C, the same
cause as the latency rows.

The same four benches were run again at the nine crossings with the drawn
sensors, extracted as in the CI run (``make crossings``, the bias block and
the injectors as schematics). The table gives the detect and keeper figures
of the present circuit, whose N reference diode sits on the source chain of
section 7.

.. list-table::
   :header-rows: 1
   :widths: 22 10 13 14 14 14 13

   * - Crossing, drawn sensors
     - Codes N / P
     - 50 fC caught N / P
     - Latency N / P (ns)
     - Smallest caught N / P (fC)
     - Caught after 150 fC N / P
     - Keeper N / P (mV)
   * - ss, 1.62 V, 105 C
     - 1001 / 1001
     - no / no
     - none / none
     - 112.5 / 137.5
     - no / no
     - 0.21 / 2.69
   * - ff, 1.98 V, -40 C
     - 1000 / 1001
     - yes / yes
     - 2.92 / 4.66
     - 32.8 / 46.9
     - yes / yes
     - 0.00 / 0.01
   * - ff, 1.62 V, 105 C
     - 1001 / 1001
     - yes / no
     - 4.59 / none
     - 45.3 / 68.8
     - no / no
     - 0.02 / 0.18
   * - sf, 1.80 V, -40 C
     - 1000 / 1001
     - yes / no
     - 3.34 / none
     - 37.5 / 75.0
     - yes / no
     - 0.00 / 0.02
   * - sf, 1.80 V, 105 C
     - 1010 / 1001
     - yes / no
     - 4.08 / none
     - 43.8 / 81.3
     - yes / no
     - 0.02 / 1.13
   * - fs, 1.80 V, -40 C
     - 1000 / 1001
     - yes / no
     - 4.66 / none
     - 48.4 / 78.1
     - no / no
     - 0.18 / 0.01
   * - fs, 1.80 V, 105 C
     - 1000 / 1001
     - no / no
     - none / none
     - 87.5 / 78.1
     - no / no
     - 0.10 / 1.28
   * - ss, 1.62 V, -40 C, passives low
     - 1000 / 1010
     - yes / no
     - 4.66 / none
     - 46.9 / 93.8
     - no / no
     - 0.01 / 0.00
   * - ff, 1.98 V, 105 C, passives high
     - 1001 / 1001
     - no / no
     - none / none
     - 56.3 / 62.5
     - no / no
     - 0.07 / 1.36

The bias started at every crossing, and the injected charge stayed within
32.8 to 46.9 fC at both supply ends (N 32.8 to 45.7 fC, P 33.7 to 46.9 fC),
as on the schematic. The drawn P-sensor searches to the schematic's code
within one step, and the drawn N-sensor to three codes above it within one
step, because of the source chain. Their slow decision (section 6) now fails more
crossings than the schematic did. The drawn N-sensor misses 50 fC within
5 ns at ss 1.62 V 105 C, fs 105 C and ff 1.98 V 105 C with high passives,
and the drawn P-sensor catches it only at ff 1.98 V -40 C (4.66 ns). The P
keeper misses its 1 mV row at 105 C on the ss, sf, fs and passives-high
crossings (1.13 to 2.69 mV), as before. The N miss at 105 C is kept as a
row of the project's own at 105 C on every corner (``detect_n_hot``), beside
``detect_p_hot`` and ``keeper_p_hot``. Each of these misses is the slow
decision of section 6, and they stand in ``signoff/pending``.

The hold bench was also run with the codes of the 16 mismatch samples at tt,
each sample searching its own code, so that the codes at both ends of the
window meet the LFSR workload (``make window-hold``, drawn sensors,
extracted). Every sample held for both sensors, with codes N 0110 to 1011
and P 1001 to 1010, in the run made after the N reference diode gained its
source chain (section 7). The runs before it, with the bias's earlier and
present start-ups, spanned N 0100 to 1001 and N 0010 to 1001, and every
sample held in them too. An earlier run of the same bench on the schematics,
with the 80 ns reset between codes that the search had then, held in all 16
samples too, with codes N 0100 to 1001 and P 1000 to 1010.

5 Clamp loops
=============

Node A of each sensor is held by a follower whose gate hangs from an
open-loop replica, so the loop that can ring is node A with the follower
and the latch's own positive feedback below its trip. The clamp bench steps
each well by 3 mV toward the trip and back after 1 us, with the least
sensitive searched code of the three corners (N 0101, P 1000, where N 0101
is now N 1000 with the same trip, section 7), and prints
node A's overshoot beyond its level 10 ns after each edge. A two-pole loop
with 45 degrees of phase margin overshoots by 23 %, which is the row's
limit. Node A moved once and relaxed without ringing in the waveforms read
at tt. The P figure holds a slower relaxation of the clamp level, which
the follower's gate capacitance kicks by about 4 mV, so it bounds the
ringing from above. The figures below are from ``signoff sim
signoff/tbics.toml clamp`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt, 1.80 V, 27 C
     - ss, 1.62 V, -40 C
     - ff, 1.98 V, 105 C
   * - Node A move, N / P (mV)
     - 7.9 / 5.2
     - 11.1 / 4.9
     - 5.7 / 5.2
   * - Overshoot, N / P (%)
     - 6.8 / 21.6
     - 2.1 / 19.4
     - 5.5 / 20.4
   * - Flag stays low, N / P
     - yes / yes
     - yes / yes
     - yes / yes

6 Drawn sensors
===============

Both latches with their trim arrays are drawn by one Magic script,
``layout/sense.tcl``, from the kit's device generators (``make layout``).
Each cell is a stack of device rows with metal 2 channels between them and
metal 3 columns or trunks across them. In the N-sensor the PMOS mirror units
of the bias rail, the cascode bias and the reference, and the fifteen trim
units, share one common-centroid row at a 1.45 um pitch with a dummy at each
end. The sense units interleave with the replica stack and the reference
units in one NMOS row with dummies at both ends. In the P-sensor the trim
units share two common-centroid NMOS rows with the bias diodes, each beside
the row of its switches, and the restore-level units share a third with the
latch bias units, all with dummies at both ends. The sense device
interleaves with the reference stack. The latch devices of each
sensor sit in one pair of rows, the poly resistors are snakes along the top
and the MIM capacitors lie over them. A p-tap ring surrounds each cell and
an n-tap ring each n-well. The layouts are drawn in ``doc/sense_n_layout.png``
and ``doc/sense_p_layout.png`` (``make layout-png``).

6.1 First cut
-------------

The first cut passed DRC, LVS and extraction on both cells (``signoff run
signoff/sense.toml --only drc,lvs,pex``), but the extracted sensors missed
50 fC at tt. The table compares the detect bench at tt, 1.80 V and 27 C on
the schematics without wire estimates (``make detect-schematic``), on the
extraction (``signoff sim signoff/tbics.toml detect``) and on the extraction
with every coupling and wire capacitor of both sensors removed (a hand run
of the same deck). A hand run in this section reruns the deck, netlist and
start-up file that ``signoff sim`` wrote, with the extracted netlist edited
as stated, and serves as a diagnosis only.

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - Figure at tt
     - Schematic
     - First cut, extracted
     - Extracted, no wire capacitance
   * - Searched code, N / P
     - 0110 / 1001
     - 0011 / 1000
     - 0110 / 1001
   * - 50 fC caught, N / P
     - yes / yes
     - no / no
     - yes / yes
   * - Latency, N / P (ns)
     - 1.67 / 3.28
     - none / none
     - 1.67 / 3.51
   * - Smallest caught charge, N / P (fC)
     - 25.0 / 39.1
     - 84.4 / none up to 150
     - 25.0 / 40.6
   * - Sense gate step, N / P (mV/fC)
     - 0.81 / 0.58
     - 0.75 / 0.53
     - 0.81 / 0.58

The devices are therefore right and the wiring is not. The static trip per
code on the extraction (``signoff sim signoff/tbics.toml thresholds``, tt)
lies within 2.5 mV of the schematic's at 27 C, for example N 0111 at 13.6
against 10.9 mV and P 1000 at 26.0 against 24.4 mV, so the loss is dynamic.
The waveforms of the N-sensor during the search show it. At each release of
the latch reset RST falls and kicks VR by -44 mV, SR by -73 mV, VCAS by
-53 mV, VC by -28 mV and VQ by -25 mV, and they recover over 100 to 300 ns.
A code step kicks VQ by up to 150 mV. The sensor then flags on its own 50 to
100 ns after a release at codes 0101 and 0110, the search lands three codes
less sensitive, and at that code a 50 fC strike no longer reaches the trip.
The couplings behind the kicks were RST to BIAS 0.95 fF, to VR 0.43 fF and to
VQ 0.44 fF, and the trim unit drains to VQ up to 1.6 fF, because the reset
and bias lines shared a channel on adjacent metal 2 tracks. In the P-sensor
the latch's first inverter output C carried 30.7 fF, 8.9 fF of it beside the
reset line, and BIAS coupled 2.1 fF to TRIM0 and 1.2 fF to RSTB. Removing
only the latch nodes' capacitors brought the smallest caught P charge from
131 to 59 fC.

6.2 Second cut
--------------

The second cut regroups the wiring of both sensors. In the N-sensor every
switching vertical (RST, the latch's B, C and DET, the trim lines and the
trim unit drains) runs on metal 4 over a grounded metal 3 strip, the trim
switch row sits under the mirror and away from the latch, the n-well is
split into a latch well and a mirror well, and each mixed channel has a VSS
track between its switching and quiet tracks. In the P-sensor the bias and
latch nets join on trunks at the left and the reset, trim and output nets on
trunks at the right, with supply tracks beside the reset lines. The output
chain, reset inverter and trim inverters moved to the right end of the latch
rows, the gate capacitor sits over the resistors, and the cell shrank from
9470 to 5960 um2. The table gives the couplings from switching nets into
each quiet net, from the extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Net
     - First cut (fF)
     - Second cut (fF)
   * - N: VR, from every switching net
     - 1.11
     - 0.01
   * - N: VQ
     - 1.38
     - 0.63
   * - N: VCAS
     - 0.73
     - 0.18
   * - N: BIAS
     - 1.74
     - 0.57
   * - P: all quiet nets together
     - 19.3
     - 2.15
   * - P: node C, total
     - 30.7
     - 4.65
   * - P: node A, total
     - 5.7
     - 2.86

The searches then landed at N 0101 and P 1001 at tt, but both sensors still
missed 50 fC (smallest caught charge N 56 fC, P 81 fC). Hand runs of the
extracted deck with groups of capacitors removed showed that what remains is
the plain wire and device-internal capacitance of the slow nodes. With every
coupling removed and only the capacitance to ground kept, the N search
reached 0110 but the N latency was 3.07 ns. The P latch's node A has about
2 fF of its own devices, and the 2.9 fF of wiring on it, much of it inside
the kit's generated devices, cuts its slew almost threefold.

6.3 Longer reset between codes
------------------------------

Node A and the reference lines of the drawn N-sensor recover from a flag and
a code step in 100 to 300 ns, longer than the search's 80 ns reset, so a code
was judged while the last one's disturbance was still present. The reset
between codes was raised to 16 cycles (320 ns). With it the N search lands
at 0110 on the extraction at tt, as on the schematic, and catches 50 fC, but
the latency is 4.67 ns and the smallest caught charge 46.9 fC. Removing the
capacitors of node A alone gave 2.86 ns and 32.8 fC, of node B alone
3.38 ns, and of A, B, C and DD together 2.29 ns and 28.1 fC (hand runs).

6.4 State
---------

The table gives the detect bench of the CI run on the extraction, with the
second cut and the 320 ns reset between codes, beside the schematic
(``make detect-schematic``) at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - Figure, schematic / extracted
     - tt, 1.80 V, 27 C
     - ss, 1.62 V, -40 C
     - ff, 1.98 V, 105 C
   * - Searched code, N
     - 0110 / 0110
     - 0101 / 0101
     - 0110 / 0110
   * - Searched code, P
     - 1001 / 1001
     - 1010 / 1010
     - 1000 / 1001
   * - Latency, N (ns)
     - 1.67 / 4.69
     - 2.04 / none
     - 1.44 / 4.69
   * - Latency, P (ns)
     - 3.26 / none
     - 4.12 / none
     - 2.90 / none
   * - Smallest caught charge, N (fC)
     - 25.0 / 46.9
     - 26.6 / 59.4
     - 28.1 / 45.3
   * - Smallest caught charge, P (fC)
     - 39.1 / 81.3
     - 42.2 / 109.4
     - 37.5 / 56.3

The searches agree, so the trim and the reference survive the drawing. The
decision does not. Every latch node runs at a few hundred nanoamps to a
microamp, so a few femtofarads of wiring change its slew in proportion, and
the 5 uA quiescent budget (4.97 uA used at tt) leaves no current to buy it
back. A fourth attempt moved the N clamp level toward the latch's trip by
halving the clamp replica devices (a hand run of the extracted deck at the
three corners). Node A then idled 16 to 49 mV lower and the latency fell by
about 0.25 ns at tt and ff, with the same misses, so the change was not
kept. A fifth attempt lengthened the N clamp's twin of the latch input from
0.2 to 0.5, 1 and 2 um (hand runs at tt). Node A then idled 57 and 100 mV
lower at the first two, but the search landed at 0010 and 0001 and 50 fC
was missed, and at 2 um node A sat at VSS and the latch flagged at power-up.
The same lengthening of the P clamp's replica stack raised the P node A by
3 to 21 mV and left the smallest caught charge at 78 to 81 fC. Node A's
distance from the turnover therefore also carries the release and code-step
transients of the search, and it cannot be cut without a latch that is
quieter at its release. Two more hand runs at the three corners cut the device
capacitance on node A. A 0.42 um wide N latch input and clamp twin (from
1 um) left the N latency at 4.58 to 4.74 ns. Shortening the P latch input,
its clamp follower and their replicas from 0.5 to 0.25 um brought the
smallest caught P charge to 66 / 88 / 69 fC at tt / ss / ff, still above
50 fC. Neither was kept. The
regeneration charge of node A, its capacitance times the swing from its idle
level to the latch's turnover, is about 2 fC on the drawn N-sensor (some
0.35 V on about 6 fF), against
the 0.3 to 0.4 fC that the budget review asks for against activity spikes.
The next cut must set that charge on the drawn capacitance, with a latch
whose turnover sits closer to node A's idle level, and place the devices of
node A and B as one compact group. The rows stand in ``signoff/pending``
with their extracted figures.

The pair took 9462 um2 (N 3502 um2, P 5960 um2) in this cut, against the
goal of 1200 um2, and 10170 um2 once the N-sensor gained its source chain
(section 7). Its poly resistors and MIM capacitors alone cover about
1400 um2, and 1800 um2 with the chain, so the goal needs a circuit with less
passive area as well.

6.5 Latch topologies tried on the schematic
-------------------------------------------

Two N latches that set node A's idle level without a replica were drawn up
and run on the schematic with ``make detect-schematic`` at tt, in a scratch
copy of the project with only ``spice/sense_n.sp`` changed. The present
latch gives 1.67 ns and 25.0 fC there.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - N latch at tt (schematic)
     - Searched code
     - Latency (ns)
     - Smallest caught charge (fC)
   * - Present latch, clamp follower on a replica level
     - 0110
     - 1.67
     - 25.0
   * - Follower driven from the latch input's drain, detector twin of the input against twice its sink
     - 0110
     - 1.89
     - 26.6
   * - Common-gate conveyor from A into a mirrored node B, detector current from BIAS
     - 0110
     - 2.91
     - 37.5

In the first, the follower that sinks the reference surplus takes its gate
from the drain of the latch input, so node A settles where the input carries
its sink current, and a twin of the input against twice that sink flags. In
the second, the reference is split so that the sense current exceeds it at
idle, a common-gate device passes the excess into a PMOS diode B, and B's
mirror is compared with a current from BIAS. Neither was faster, and neither
was kept. A DC sweep of single devices with the sign-off start-up file (a
hand deck at tt, 27 C) explains why. The kit's PMOS devices change their
current by e only every 57 to 72 mV of gate voltage below 2.4 uA, and the
NMOS ones every 41 to 46 mV. A PMOS latch input idling at tens of nA must
therefore swing about 60 mV times ln(1 uA / I_idle), some 250 mV, before it
drives a femtofarad node at microamps. The second topology also put the
channel capacitance of the long X sink, in triode at idle, on the detecting
node.

The P-sensor is limited before its latch. With the kit's 58 mV per e-fold of
the PMOS sense device, a 30 mV gate step at tt raises its current by 1.68
times, while the searched code sets the reference about 1.4 times above the
idle sense current. At 0.57 uA idle, 50 fC leaves about 0.15 uA to slew node
A, whose slew of about 0.12 V/ns at tt puts some 1.25 fF on it on the
schematic and 4.2 fF as drawn. Meeting 2 ns on the
drawn P-sensor needs that excess current raised two to three times, by a
larger sense current inside the 5 uA (which the clamp tail and the replica
branches now use) and a threshold nearer one trim step, together with a
compact node A. The rows stay in ``signoff/pending`` with these records.

6.6 Reference gate coupled to the well
--------------------------------------

The reference device of each latch (the PMOS mirror output of the N-sensor,
the NMOS pull-down of the P-sensor) can take its gate from a second MIM
capacitor on the monitored well, restored to the reference level by a
switch during reset. A strike then lowers the reference current while it
raises the sense current, so the current that slews node A grows without
any more quiescent current. Hand runs with a fixed code and the sign-off
start-up file, on the schematic at tt with 2 fF added to node A for its
wiring, gave the latencies below at the code one step less sensitive than
the first that holds.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Change at tt, 2 fF on node A (hand runs)
     - N latency (ns)
     - P latency (ns)
   * - Present latches
     - 2.35
     - 3.92
   * - Reference gate coupled to the well
     - 1.95
     - 2.58
   * - P: coupled reference and the self-biased latch of section 6.5
     -
     - 2.33
   * - P: as above with twice the sense and reference current
     -
     - 1.92
   * - Sense device's body on the monitored well instead of a rail
     - 1.38 (no added capacitance)
     - 2.52 (no added capacitance)

The body connection was dropped, because a DC sweep of one device shows the
kit's body effect at these currents to be weak. A 33 mV step of the n-well
under the P sense device raises its current by 16 %, against 66 % for a
30 mV gate step, and a 45 mV step of the p-well under the N sense device by
24 %. At ss and -40 C the P-sensor with the coupled reference and the
self-biased latch stayed at 2.9 to 3.0 ns with 1 fF added, and at 2.5 ns
with twice the current, because the bias block's PTAT current leaves the P
sense device 0.66 uA there against 1.11 uA at tt.

Two of these were then run through the whole detect bench on the schematic
(``make detect-schematic`` at the three corners, in a scratch copy of the
project), with the reference gate left floating between resets. At ff they
gave N 1.23 ns and P 1.74 ns (coupled reference), and P 1.33 ns with the
self-biased P latch added, with smallest caught charges of 22 to 27 fC. At
tt the searches landed at 1110 and at ss one run did not converge, because
the floating reference gate drifts over the 60 us between the search and the
strike. A coupled reference needs a keeper like the sense gate's before it
can be judged, and the P-sensor needs a flatter sense current as well. The
rows stay in ``signoff/pending``.

A keeper was then added to each coupled reference gate, a long device (l =
4 um) from the gate to the reference level, biased like the sense gate's
keeper through a diode and a starved source (l = 20 um), with the P-sensor
run once with its present latch and once with the self-biased latch. The
same ``make detect-schematic`` at the three corners (schematic, scratch copy
of the project) gave at ff N 1.24 ns and P 1.54 ns (1.30 ns with the
self-biased latch), smallest caught charges N 25 fC and P 20 and 16 fC, codes
0110 and 1001. At tt both searches still landed at 1110, the N-sensor caught
50 fC in 1.42 ns with 33 fC smallest caught, and the P-sensor caught nothing
up to 150 fC. At ss neither variant found an operating point at the start of
the transient. The waveforms of these runs were not examined, so the cause
of the tt landing and of the missing ss operating point is not known. Neither
variant was kept, and the rows stay in ``signoff/pending``.

7 Trim range
============

The N-sensor's trim range ran out at ss, 1.62 V and -40 C. In the CI run
before this change, sample 6 of the 16 mismatch samples at ss set its latch
at every code from 1111 down to 0010 and held only at 0001, so the search
reported the sensor defective. The row ``mismatch_code_n_ss`` (48 fixed
seeds at ss, ``signoff sim``, extracted) was added to show it and gave the
same sample, with sample 43 one code from defective. The nominal part
searched to 0101 there. The step at ss and -40 C is 5.7 to 6.1 mV, against
7.6 to 8.6 mV at tt, because it follows the bias block's PTAT current, and
the 48 samples spread over 0001 to 1001 with a standard deviation of 1.69
codes. A sample about four codes more sensitive than the nominal part
therefore kept no code below its own for the back-off. The crossings of
section 4 put the nominal N code between 0100 and 0111, so fs at -40 C had
as little room as ss.

The reference diode's source now sits on a chain of three 153 um segments
of the trim resistor's poly, which carries the diode's four mirror units.
The chain lifts the diode's source by three unit steps at every corner,
because the diode units and the trim units come from one mirror and the
segments track the trim resistor. Every N code then has the trip that the
code three steps less sensitive had before, and the nominal search lands
three codes further from 0001. The chain draws no current. It takes a
second resistor row, which makes sense_n 4209 um2 instead of 3502 um2.

Shifting the trip by a ratio of devices was tried first, on operating
points of the schematic with the latch in reset (hand runs). The mirror
output at every code was compared with the circuit before the change, and
the table gives the shift of every trip in codes.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Change (hand runs, schematic)
     - tt (codes)
     - ss (codes)
     - ff (codes)
   * - Reference device as large as the diode, three units each
     - 4.3
     - 4.6
     - 4.2
   * - Mirror diode stack of six units, gain 12
     - 2.6
     - 2.8
     - 2.5
   * - Reference device of three by two units
     - 2.6
     - 2.7
     - 2.5
   * - Source chain of three 150 um segments
     - 2.98
     - 2.97
     - 2.99

A shift that is not a whole number of codes moves the trip at each landing
by part of a step, up at some corners and down at others. The quiescent
current at tt (4.98 uA against 5 uA) and the 50 fC catch at tt and 27 C
(46.9 fC smallest caught) and at tt and 105 C (50.0 fC) were each within a
fraction of a step of their limits, so only the chain was taken to the
drawn sensor. Three quarters of the trim resistor fall 0.7 % short of three
steps, because the trim units run at a larger drain voltage than the diode
units and carry a little more current. The length of the segments was then
set by the detect bench on the drawn sensor (``signoff sim`` at tt, ss and
ff, each at its own temperature and at 105 C, extracted). The table gives
the N code searched at tt and 105 C and the smallest caught charges.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Segment length
     - Code at tt, 105 C
     - Smallest caught at tt / tt, 105 C / ff (fC)
     - ff latency (ns)
   * - Before the change
     - 0111
     - 46.9 / 50.0 / 45.3
     - 4.69
   * - 150 um
     - 1001
     - 46.9 / 62.5 / 45.3
     - 4.67
   * - 152 um
     - 1001
     - 46.9 / 65.6 / 46.9
     - 4.71
   * - 155 um
     - 1010
     - 48.4 / 53.1 / 46.9
     - 4.87
   * - 153 um
     - 1010
     - 46.9 / 50.0 / 45.3
     - 4.50

At tt and 105 C the hold threshold of the search sits within a few
hundredths of a step of the boundary between two codes, so a chain 0.7 %
shorter lands one code less sensitive there, and one 1.3 % longer keeps the
code but loses 3 fC. At 153 um every N figure of the detect bench at
tt, ss and ff, at their own temperatures and at 105 C, equals that before
the change within one step of the charge bisection (1.6 to 3.1 fC), except
the latency, which is 4.74 ns at tt (4.69 before) and 4.50 ns at ff (4.69).
With steps of at most 2 ns the tt deck gives 4.72 ns, against 4.69 ns
before (hand runs).
The N codes are 1001 at tt and ff and 1000 at ss.

The signoff run of the final circuit (``signoff run signoff/tbics.toml``,
extracted) gave every mismatch sample a valid code. The N codes spread over
0110 to 1011 at tt, 0011 to 1011 at ss and 0111 to 1011 at ff over 16
samples, and over 0011 to 1100 with a standard deviation of 2.06 codes over
the 48 samples at ss. The fixed-seed draws changed with the layout, so
these are other samples than those of the fault. The quiescent current is
4.99 uA (4.986 uA). The restart benches at tt, ss, ff and 16 crossings
(``make restart-crossings``, schematic bias with the drawn sensors) give
nominal N codes of 1000 to 1010, 1000 or 1001 at -40 C and up to 1010 at
105 C. That leaves at least seven codes below the nominal landing for a
sample and its back-off, about 41 mV at -40 C or 3.4 standard deviations of
the 48 samples at ss, and at least four codes above it, about 40 mV at
105 C.

In ``make crossings`` the drawn N-sensor searched three codes above its
earlier code at eight of the nine crossings. At sf, 1.80 V and -40 C it
searched to 1000, not 1001, and its smallest caught charge rose from 31.3
to 37.5 fC. Code 1010 holds there when loaded, but the search released the
latch at 1010 with node A at 0.56 V, still rising from the flag at 1011
(waveform of a hand run of the same deck), so the 320 ns reset between
codes decides that landing rather than the trip. The N-sensor no longer
catches the second 50 fC strike after 150 fC and a prompt clear at ff,
1.62 V, 105 C and at ss, 1.62 V, -40 C with low passives, where its first
catch comes 4.59 and 4.66 ns after the strike, close to the 5 ns window of
the slow decision of section 6.
