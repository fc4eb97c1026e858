Design review
=============

The plan of tafxc was reviewed before any circuit existed, by hand calculation against the specification and the
kit's process data, and a second time later from the plan alone. Each finding below gives the case that failed,
its severity, what the design now does about it and the test or run that covers it. A finding that is not covered
yet is also listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker
     - With the dividers reset on a clock edge and the clock still, the small-signal decks ran in whatever
       state the solver picked, possibly with all eight switches half on.
     - RST_N forces both dividers to I = 1, Q = 0 statically, so P0 is on whatever the clock does. Only the
       release is synchronised.
     - The s11 and noise benches print the eight switch-gate voltages and give no figure unless P0 is within
       50 mV of VDD and the other seven within 50 mV of VSS in both receivers.
   * - R2
     - blocker
     - The noise estimate took the source term at the corner temperature, so at 85 C a 6.34 dB receiver read as
       a pass.
     - The source term is taken at 290 K.
     - ``tests/test_noise.py``: a matched load behind 50 ohm reads 3.49 dB at 85 C and 2.56 dB at -40 C, also
       through ngspice.
   * - R3
     - blocker
     - The 25% mixer folds RF-side noise from the odd LO harmonics, up to 0.91 dB, which a fundamental-only
       estimate leaves out.
     - The estimate adds the folded sidebands with weights 1/n^2 up to the 15th harmonic and bounds the rest by
       the level of the last one. The LNTA bench reports gamma and fT of the CG and CS devices.
     - ``tests/test_noise.py``: a flat RF chain reads pi^2/8 (0.91 dB) above its fundamental-only figure.
   * - R4
     - major
     - A fixed bias current lowered gm by 10 to 15% at slow_hot.
     - A constant-gm loop against an rppd sets the LNTA currents.
     - noise bench at every corner.
   * - R5
     - major
     - At slow_cold the diode-connected PMOS loads left the CG stage without headroom.
     - Each LNTA output has a PMOS current source set by its own slow error amplifier.
     - LNTA block bench at slow_cold. The stability bench, not built yet, will cover the new loops.
   * - R6
     - major
     - The retiming flip-flop's release could reach the two dividers on different clock edges, leaving receiver
       2 inverted.
     - A kit flip-flop, then a fast transistor flip-flop that releases on the falling clock edge, half a period
       away from the rising edge that decides the divider phase.
     - The gain bench prints rx_phase_deg, held within 10 degrees by the project's own row ``rx_phase``. The clock
       block bench measures the release margin.
   * - R7
     - major
     - The CS stage's Miller capacitance put up to 3.4 pF on RFIN and S11 missed -8 dB.
     - The CS is cascoded near gm/ID 10 and the coupling capacitors keep their bottom plates off RFIN.
     - s11 bench at every corner, on the schematic until the core is drawn.
   * - R8
     - major
     - CI would have needed 44 transient runs of unknown length and a noise bench that started ngspice once per
       source.
     - Transients of 250 ns and one ngspice session per corner for the noise estimate.
     - CPU time of one gain run at typical and at fast_cold, recorded in the README.
   * - R9
     - major
     - A stopped divider leaves only leftovers on I and Q, whose ratio could pass as image rejection.
     - The band deck prints irr_db only where the wanted tone is within 6 dB of the gain and P0 pulses once per LO
       period.
     - band bench. The planted divider fault is not built yet.
   * - R10
     - minor
     - The gain formula ignored the CS stage's output resistance.
     - G = (gm,CG + eta gm,CS) (sqrt(2)/pi) Rf with eta near 0.85.
     - gain bench at every corner.
   * - R11
     - minor
     - A fixed CG current spread the input resistance over 39 to 60 ohm across temperature.
     - The constant-gm bias holds it at 45 to 56 ohm.
     - s11 bench at every corner.
   * - R12
     - minor
     - A change of MODE recharges the bench's DC block through the hold resistors for microseconds.
     - No bench switches MODE during a run.
     - none needed

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - major
     - The NF rows were estimated only at a 500 MHz LO. At a 100 MHz LO the harmonics up to 900 MHz fall inside
       the RF band and fold without roll-off.
     - The estimate runs at 100 MHz, 500 MHz and 1 GHz LO, includes harmonics until the bound on the rest is
       small, and prints the worst LO.
     - noise bench at every corner, with each LO's figure printed.
   * - S2
     - major
     - A release timed against every clock edge has a window of 27 ps over the corners, and receivers that start in
       opposite phase pass the gain and image rejection rows.
     - The release is kept clear of the rising edge only, which decides the divider phase. The band deck prints
       irr_db only where both receivers' I outputs are within 90 degrees.
     - rx_phase row of the gain bench, band bench, clock block bench.
   * - S3
     - major
     - DC sweeps give no useful third-order term, because the CS gates are AC-coupled and the TIA shows its full DC
       loop gain.
     - The model, when built, takes its third-order term from short two-tone transients of the LNTA and the TIA at
       their working frequencies.
     - Not built yet. Listed in ``signoff/pending`` under ``model``.
   * - S4
     - major
     - The s11 row can pass on the schematic core while the drawn core has more capacitance on RFIN.
     - The core, when drawn, gets a configuration of kind analog with DRC and LVS, and the s11 deck loads its
       extracted netlist.
     - Not built yet. Listed in ``signoff/pending`` under ``s11-extracted``.
