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
   * - An AC read of the p-well gave 1.74 pF instead of 0.79 pF.
     - The kit diode shows a spurious conductance of 2^-16 S at exactly zero
       bias in the AC analysis.
     - Capacitance is read from the imaginary part of the current only.
   * - The n-well came out at 1.11 pF, against the 0.6 to 0.9 pF budget.
     - The budget left out most of the p-well to deep n-well junction
       (0.42 pF) that the n-well also sees.
     - Taken as measured. A strike on the n-well gives 0.96 mV/fC at the
       P sense gate against 1.33 mV/fC on the N side (detect bench, tt).
   * - The LFSR workload moved the p-well by about +27 and -28 mV at the
       clock edges (50 kohm stand-in tie, tt), against an 8 mV budget.
     - Every flip-flop's clock inverters switch together on each edge, and
       the 2 ohm rails bounce.
     - Not fixed. The hold bench prints the peak well step at the edges.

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
   * - A failed start-up measure voided the startup run instead of failing it.
     - A measure that other lines use must be listed as allowed to fail.
     - The bench lists ``start`` in ``may_fail`` and prints
       ``bias_started = 0``.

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
   * - At ff and 105 C the injector's drive node sat at 1.01 V.
     - An L=0.15 PMOS switch leaked 0.3 uA against the slow return mirror.
     - L=0.35 on both fast switches.
   * - BIAS_N gave only 80 nA at ss.
     - The PMOS output cascode had no headroom.
     - A wider cascode (W=16 L=0.5) and an L=40 diode in two parts.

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
     - SENSOR_FIX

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
