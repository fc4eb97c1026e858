Design review
=============

The plan of tafxc was reviewed before any circuit existed, by hand calculation against the specification and the
kit's process data, a second time later from the plan alone, then once the first cut had run, and once more on the
plan as revised after it. Each finding below gives the case that failed,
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
     - s11 bench at every corner on the extracted core, whose deck stops where the extracted netlist is absent;
       core_s11 of ``signoff/core.toml``.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - blocker
     - The CG current of the two receivers differed up to 2.5 times in one of eight mismatch samples, because
       each LNTA set its currents from minimum-size replicas. The gain difference reached 2.09 dB.
     - Every device that sets a receiver's CG or CS current is sized for σ(ΔI/I) ≤ 1.2% between the receivers,
       over the whole chain from IBIAS.
     - gain_match row over 8 samples; ``benches/blocks/tafxc_match_tb.sp`` prints
       each receiver's currents per sample.
   * - C2
     - blocker
     - The single-receiver NF was 7.9 dB at typical (500 MHz LO) and 11.5 dB at slow_hot. The TIAs gave 2.3
       of the noise factor and the CS stage 1.64.
     - Noise budget per contributor at slow_hot, a quieter CS stage and TIA, and more of the LNTA current
       into the TIA (C3).
     - noise bench at every corner, with the ten largest contributors of each figure
       in its log.
   * - C3
     - major
     - Without a baseband capacitor the TIA input is no virtual ground at RF, so the held-phase estimate saw
       much of the LNTA current lost.
     - A cap_cmim baseband capacitor across and from each TIA input.
     - The noise bench prints gain_estimate_100mhz_db,
       _500mhz_db and _1000mhz_db. The README lists them beside the gain bench.
   * - C4
     - major
     - The correlated NF was 3.26 dB at typical with a 1 GHz LO, most of it TIA common-mode noise carried
       through the held switch to RFIN.
     - The estimate is mended (D3). The CG tails are made quieter.
     - noise bench at every corner;
       ``benches/blocks/tafxc_crossing_tb.sp``.
   * - C5
     - major
     - One ``.ci/run`` took 66 minutes, and a 250 ns transient took 16 minutes with eight side by side.
     - The transients release reset at 10 ns and use the shortest run and largest step that move no figure
       by more than 0.05 dB against the 250 ns, 5 ps runs (``doc/attempts/transient-length.md``).
     - The README keeps the minutes of
       every bench from the last whole run.
   * - C6
     - major
     - The conversion gain was 23.4 dB at slow_hot, under the 24 dB limit.
     - Gain centred near 28 dB with a constant-gm bias and Rf that track each other.
     - gain row at every corner.
   * - C7
     - minor
     - The noise code took the bench's ADC model resistors as RF-side sources, because their cell's name
       starts with the project prefix.
     - Only the LNTA, bias, LO and clock cells are RF-side. Everything else, the ADC model included, is taken
       at the IF.
     - ``tests/test_noise.py``, test_adc_load_is_taken_at_the_if.
   * - C8
     - minor
     - The transient include file reached the ADC model by the absolute path of one checkout, and block
       benches named the kit by its absolute path.
     - Includes are relative to the deck. Block benches find the kit through its own start-up file
       (``make blocks``).
     - CI in a clean clone in another folder.
   * - C9
     - minor
     - Every schematic connected its devices by net labels only.
     - Each reworked cell is redrawn with wires, signal from left to right, by a committed script.
     - reading the sheets.
   * - C10
     - minor
     - The TIA and LNTA loops cannot be opened at the cells' pins.
     - ``tafxc/stability.py`` opens every loop at the gates on one inner net of a netlist copy and takes
       the loop gain from a voltage and a current injection.
     - stability row at every corner;
       ``tests/test_stability.py``.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - blocker
     - With the baseband capacitor the CG noise cancels at gm,CS ≈ 30 mS, and above it the CG cross terms
       grow, so both NF rows hold only for gm,CS between about 55 and 70 mS.
     - gm,CS near 60 mS at typical.
     - noise bench, CG cross terms among the printed contributors.
   * - D2
     - blocker
     - A CS target of 105 mS puts about 3.1 pF on RFIN, and S11 fails above 2.4 pF.
     - gm,CS is capped by RFIN. ``doc/attempts/noise-operating-point.md`` gives one consistent operating
       point before the CS stage is resized.
     - s11 row.
   * - D3
     - major
     - With P0 held, a TIA input's common-mode noise reaches the other receiver at the IF, which the running
       mixer never does.
     - A baseband-side device reaches the other receiver only through the differential voltage that it puts
       across its own mixer port, taken at both RF sidebands of each LO.
     - ``tests/test_noise.py`` (cross term and coupling
       cases); ``benches/blocks/tafxc_crossing_tb.sp``.
   * - D4
     - minor
     - The revised targets did not add up at a 100 MHz LO.
     - Budget redone with a folded source of 0.20.
     - noise bench.
   * - D5
     - minor
     - σ 1.5% on each gain term gives 0.18 dB of gain difference, so eight samples miss 0.5 dB with
       about 7% chance.
     - σ ≤ 1.0% for Rf and the LO high time, ≤ 1.2% for each current.
     - gain_match row, 8 samples.

Review of the built specification
---------------------------------

The landed design was run whole on a clean clone and its solver messages were read for every run. Five more faults
were then found in the plan as revised by these cases, by hand calculation only (F1 to F5).

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - blocker
     - At slow_hot the DC solution of the gain, band and iip3 decks failed in all three of ngspice's methods,
       and ngspice took the end of a 10 µs supply ramp as the operating point without an error. That state
       carried 0.6 mA through the DC block and held RF+ at 0.48 V, and cost 0.9 dB of gain.
     - Nodesets on the levels that the design fixes, the ramp fallback turned off so that a failed DC solution
       stops the bench, and a check of the DC block current, both receivers' RF+ and RF- and the CG headroom
       at the operating point and at the start of every transient
       (``doc/failures/benches-operating-point.md``).
     - ``benches/operating_point.cir`` in every bench that takes an operating point;
       ``tests/test_operating_point.py`` (a gain bench started 50 mV off prints no figure); the solver
       messages of every run of the last whole CI.
   * - E2
     - major
     - The synchroniser's kit flip-flop on CLKP takes 412 to 448 ps from clock to output at slow_cold, against
       a 454.5 ps period at 2.2 GHz.
     - The kit flip-flops run on a divided clock and each divider retimes the release itself.
     - Not covered yet. Listed in ``signoff/pending`` (sync-timing, release-bench).
   * - E3
     - major
     - The logic bench never ran the delays of slow_cold, where the flip-flop is slowest.
     - The logic bench runs the measured delays of all four corners.
     - Not covered yet. Listed in ``signoff/pending`` (logic_bench).
   * - E4
     - major
     - The whole CI took 222 minutes of user time, about two hours on a 2-core machine.
     - Faults aimed at rows judged at one corner where the row allows, and the largest transient step and
       shortest settling that a comparison at typical and slow_hot shows to move no figure by more than
       0.05 dB (``doc/attempts/transient-length.md``).
     - The README keeps the minutes of every bench and the user time of the last whole run. Not met yet: the
       run of commit 39950c9 took 238 minutes of user time (217 for commit 105e107, 350 for commit 5b45415, 428
       for commit ce7ad7c), listed in ``signoff/pending`` (ci-user-time), with three attempts in
       ``doc/attempts/ci-user-time-*.md``.
   * - E5
     - minor
     - With PYTHON_EXE unset the Magic script stopped after writing the GDS, magic still exited 0, and the
       build went on without the LVS netlist.
     - ``.ci/run`` checks that PYTHON_EXE runs and imports klayout, and the layout target fails on any error
       in Magic's log or a missing output.
     - A clean clone built with PYTHON_EXE unset (``make netlists layout``) stopped at the layout step with
       ``can't read "env(PYTHON_EXE)": no such variable`` from Magic's log and make's exit code 2, leaving no GDS
       and no LVS netlist. The same clone with PYTHON_EXE set built both.
   * - E6
     - minor
     - tafxc_clk, tafxc_lo and tafxc_mixer are still grids of devices joined by labels.
     - Each is redrawn with wires, signal from left to right, when it is next reworked.
     - Not covered yet. Listed in ``signoff/pending`` (sheets-with-wires).
   * - E7
     - minor
     - The real-number model has no ports, and the logic bench runs around separate clocking models, so two
       models of one chip can disagree on the LO phase after reset.
     - The receiver model takes each receiver's LO phase from the clocking model with tafxc_sync inside it.
     - Not covered yet. Listed in ``signoff/pending`` (model-clocking).
   * - E8
     - major
     - ``make`` stopped on a fresh clone after the noise bench, because the missed nf_single row made
       ``signoff sim`` exit non-zero.
     - ``make`` runs every bench at typical and ends with one table of figures and rows, failing only where
       a bench could not run.
     - ``make`` on a clean clone of commit 82e5fb5 ran all ten benches at typical in 25.5 minutes, printed the
       table and the open list, and exited 0 with nf_single and logic_bench missed.
   * - E9
     - major
     - R7 and R17, drawn in segments, act as RC lines, which left the RF− loop 28° at fast_cold.
     - Dominant poles set by C4 and C10 behind shorter resistors, and a lower DC load on RF−.
     - ``stability_drawn`` row.
   * - F1
     - major
     - A fixed CMOS delay from a CK edge cannot keep 30 ps inside the divider's clean window over the
       corners, because the window's two ends move in opposite directions.
     - Each tafxc_lo retimes RSTS_N with one stage of its own latch type on its own clock wire.
     - Not covered yet. Listed in ``signoff/pending`` (release-bench).
   * - F2
     - major
     - No bench could fail on the release margin, so a release 5 ps from a sensitive region passed CI.
     - A transistor release bench with release_margin_ps and release_failures as rows at every corner.
     - Not covered yet. Listed in ``signoff/pending`` (release-bench).
   * - F3
     - major
     - The s11 and stability decks took the same failed operating point at slow_hot, and the switch-gate
       check passed it.
     - As E1, every bench that takes an operating point converges on its own or stops.
     - ``benches/operating_point.cir`` in s11, startup and, through ``operating_point`` of
       ``tafxc/noise.py``, in the noise, stability and model benches.
   * - F4
     - major
     - A plain deck has no converged run to take nodesets from, and a committed file of node voltages goes
       stale when a block is resized.
     - Nodesets only on the levels that the design fixes (the LNTA outputs' references, RFIN, the TIA input
       common mode), written as expressions of the supply where the level follows it.
     - ``benches/operating_point.cir``; gain, band and iip3 at slow_hot converge.
   * - F5
     - minor
     - CKS at half the LO puts a tone common to both receivers on every output.
     - CKS runs only while RSTS_N is low.
     - Not covered yet. Listed in ``signoff/pending`` (release-bench).
