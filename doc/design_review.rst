Design review findings
======================

The plan was reviewed before any design work, by reading and hand arithmetic,
and later a second reading of the plan and the specification added two cases.
The first cut was then read as netlists and waveforms, which gave F1 to F10,
and its blocks were run at crossed corners (X1). The finished receiver was
read again as netlists, records and waveforms (G1 to G4), and the plan for
the work beyond the specification was reviewed by hand arithmetic (H1 to
H5, of which H4 and H5 belong to the image-rejection calibration, which is
not built yet). A later review of the run cost, the MGTR's guard and the
settled runs gave J1 to J7, of which J4 to J6 belong to the linearity work
that follows and are not covered yet. Each finding below has the test or run that covers it. Where the part that
covers it is not built yet, the part is named and it stands on the pending
list (signoff/pending) until it lands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The receiver model had no mixer nonlinearity, so it could pass the
       receiver IIP3 row with a mixer that fails it on transistors.
     - Serious
     - The model's mixer gets an a3 fitted at each corner from a two-tone
       bench of the coupler and mixers loaded by IF1. Budget +2 dBm.
     - The model bench at every corner: the mixers' shared a3 comes from
       two-tone runs of the whole receiver at 24, 27 and 30 GHz, read at the
       output and referred to the IF nodes through the chain's test-mode gain
       and its own a3. rxtone at tt and slow_cold with its own row
       rxtone_agreement (model within 1 dB of the transistors at 28.50 and
       28.60 GHz, between fit points), and ``tests/test_model_referral.py``.
   * - R2
     - A 1 ns window holds 1.85 to 2.15 GHz in one 1 GHz bin, so two-tone
       IIP3 read about P_in.
     - Serious
     - Two-tone runs use a 50 MHz grid and a 20 ns window after 4 ns. The
       phasor code refuses a window without whole periods.
     - ``tests/test_iip3.py::test_im3_at_minus_40_dbc_gives_known_iip3`` and
       ``tests/test_phasor.py::test_one_nanosecond_window_refused_for_two_tone``.
   * - R3
     - Auxiliary offsets made as IREF times rppd lose most of the gm3
       cancellation at slow_cold.
     - Serious
     - Each auxiliary bias comes from its own replica fed a fixed fraction of
       the main replica current.
     - if_iip3 at all four corners, and the auxiliary-to-main current ratios
       that if_iip3 prints at every corner.
   * - R4
     - rsil isolation terminations swing from 37 to 67 ohm over corners and cap
       image rejection near 19 to 23 dB.
     - Serious
     - Both isolation terminations are rppd.
     - rf irr_db at slow_hot and fast_cold.
   * - R5
     - Two tanks at loaded Q 3 attenuate the IM3 products and read IIP3 high.
     - Serious
     - Loaded Q at most 1.5 a stage, gain at the IM3 frequencies within
       0.5 dB of the tones'.
     - Replaced by F7: the rule conflicts with the gain margin, and the
       measurement now refers each product through the passband. if_iip3
       still prints flatness_db at every corner.
   * - R6
     - A signed "larger of the two paths" picks -0.5 over a failing -2.0.
     - Serious
     - delta_db and cg_error_db are the largest absolute difference.
     - ``tests/test_rf.py::test_largest_abs_difference_both_orders``.
   * - R7
     - With no clock the stock flow times nothing and slack reads INF.
     - Serious
     - A virtual clock with input and output delays on every pin. The flow
       script fails when no endpoint is timed.
     - The flow bench (flow/ctrl_flow.py), which stops on check_setup's
       warnings, "No paths found." or a slack that is not finite, and
       ``tests/test_ctrl_flow.py`` with report cases for no clock, no paths,
       INF and a missing endpoint. A copy without the virtual clock stopped
       with no figure.
   * - R8
     - At -20 dBm a tone IF2 reaches cut-off and fifth-order terms dominate.
     - Serious
     - Levels of -40 and -30 dBm a tone, with the IM3 slope printed.
     - if_iip3 and mgtr print the IM3 slope of each product.
   * - R9
     - A branch-line hybrid and a fixed bias current left slow_hot at 30 GHz
       under 8 dB.
     - Serious
     - Coupled-inductor hybrid, constant-gm share in the main current, gain
       budget carried to slow_hot at 30 GHz.
     - rf cg_db at slow_hot.
   * - R10
     - A 0.5 pF hold capacitor gives 1.6 dB of test injection loss at
       slow_cold.
     - Serious
     - Hold capacitor at most 0.34 pF, node at most 0.5 pF at wcs, TG at most
       30 ohm at slow_cold.
     - testgain at slow_cold, which also prints each path's IF node
       capacitance at 2 GHz (cnode_1_ff, cnode_2_ff) from an AC admittance.
   * - R11
     - VB_CAS stacked on VB_MAIN starves at 1.08 V, and a cascode gate fed
       through 20 kohm floats at the IF.
     - Serious
     - VB_CAS on its own branch with a MIM at the cascode gates, IREF pin
       0.2 V below VDD at slow_cold.
     - startup prints vbcas_v and iref_pin_v at every corner. The stability
       bench carries the real gate network.
   * - R12
     - The CPU budget counted only the RF bench.
     - Serious
     - Every bench and fault is budgeted.
     - CI wall time and each bench's time at tt in the design notes.
   * - R13
     - An IF2 auxiliary fault may never move the receiver IIP3 row.
     - Minor
     - The fault that must move a model figure is chosen after a recorded run
       shows the model row failing with it.
     - The fault tests/faults/lo_shunt_inductor_typo.patch (the LO shunt
       inductor written 68 pH for 680 pH), fails = "spec:rx_iip3", chosen
       after eleven slips were run through the model bench at slow_cold, the
       last of which moved the model's receiver IIP3 to -5.60 dBm (design
       notes, Receiver model).
   * - S1
     - The constant-gm cell stays in its zero-current state, every bias
       settles to a wrong value, and a settle time against the run's own end
       passes.
     - Serious
     - Settling is measured against a solved operating point whose
       constant-gm branch is checked to carry its design current, and a bias
       that ends the run more than 1 % away fails the bench.
     - startup with its own row startup_cgm (the constant-gm branch current
       of the reference operating point, 10 to 32 uA), and
       ``tests/test_settle.py``. A copy with the cell held off made the
       bench exit with "vbm: record ends 0.0436 away from its reference".
   * - S2
     - The model's mixer a3 comes from one frequency while the switches see
       a band of LO drive, so the band-wide receiver IIP3 can read 2 dB high
       at 30 GHz.
     - Serious
     - The mixer two-tone block bench runs at 24, 27 and 30 GHz at every
       corner, and the model sweep uses the a3 of each frequency.
     - The model bench, which fits the mixers' ratio, port impedance and a3
       at 24, 27 and 30 GHz at every corner and interpolates them for the
       sweep.
   * - F1
     - Conversion gain moves 2.6 to 3.2 dB with one mismatch sample, because
       the replica chain and the IF main devices mismatch as single devices.
     - Serious
     - Unit instances (at least four, no m) in the replica chain, the IF main
       devices and the mixer switches, drawn as the same units, and a replica
       chain sized for 1 dB.
     - Own row cg_samples (rf.cg_db at least 8 dB at every sample and
       corner). The operating point of each sample is in the design notes.
   * - F2
     - The IF chain's gain spreads 5.6 dB over the corners, leaving slow_cold
       0.9 dB over the cg limit before layout.
     - Serious
     - Bias generator's sinks cascoded, the main replica at IF1's drain
       voltage, IF2 biased by its own loop, tanks retuned for the drawn
       core's wiring. IF1's load stayed as it was.
     - rf cg_db and testgain's if_gain figures at every corner, and the
       breakdown in the design notes.
   * - F3
     - Image rejection has 0.6 dB of margin, and the coupler's image share is
       over its budget.
     - Serious
     - Coupler refitted against a two-sideband model of the mixers, within the
       S11 stretch row, and its termination retuned on the extracted core.
     - rf irr_db at every sample and corner.
   * - F4
     - The start-up figure reads 0 us, because the 10 us ramp outlasts the
       settling.
     - Moderate
     - A 100 ns ramp beside the 10 us one, the figure the worse of the two.
     - startup.
   * - F5
     - The least mu sits at the top of the sweep, where the stage is nearly
       lossless.
     - Not a fault
     - Sweep to 316 GHz on the whole core with rx_ifload and rx_hybrid as its
       loads, printing where the least mu sits and \|S21\| there.
     - stability (mu_min_ghz, mu_min_s21_db).
   * - F6
     - A normal-mode two-tone run reads a slow gain drift as IM3.
     - Serious
     - Normal-mode two-tone runs print the IM3 slope and settle or reject the
       drift.
     - The model's mixer runs: each tone is also run alone at the lower
       level, and those runs' bins, scaled to each level, are taken from the
       two-tone bins, which leaves only the products of both tones. rxtone
       fits the drift out of its record instead, with the guard of H1. Both
       print their IM3 slopes and refuse a product outside 3 +- 0.4
       (``tests/test_model_referral.py``, ``tests/test_drift.py``,
       ``tests/test_model_fit.py::test_linear_im3_refused``).
   * - F7
     - IF1 cannot keep its gain at a loaded Q of 1.5, so the passband rule and
       the gain margin exclude each other.
     - Serious
     - if_iip3 refers each IM3 product through the chain's gain at its own
       frequency and prints the lower of the referred and plain figures.
     - if_iip3 at every corner, and
       ``tests/test_iip3.py::test_attenuated_product_lowers_the_figure_by_half``.
   * - F8
     - A fault aimed at a row with samples reruns every sample at every
       corner.
     - Serious
     - The circuit faults are aimed at the mode walk's mode_errors row and at
       the model's receiver IIP3 at fast_cold alone, and the layout fault at
       rx_core's own row, none of which has samples.
     - The recorded CI wall time and bench times in the design notes.
   * - F9
     - Once rx_core is the listed leaf, benches that instantiated its children
       would fall back on the schematic.
     - Serious
     - The stability bench, the core's own bench and the model bench's
       block runs instantiate the whole of rx_core with its ports at the
       core's pins.
     - stability, core_balance and model, each on the extracted core (the
       model bench lists rx_core among its cells, and the run's table names
       it extracted).
   * - F10
     - Unit instances break the start-up probe and the auxiliary ratios.
     - Moderate
     - The start-up probe sums the units, and the auxiliary shares are read
       from the coils in rx_ifload, AUX_EN 1 against 0.
     - startup_cgm, and if_iip3's aux_share_if1_pct and aux_share_if2_pct at
       every corner.
   * - X1
     - Blocks may stop working where supply and temperature, or the passives'
       corners, cross the transistors' corners.
     - Moderate
     - Each block's shortest bench run at ff with 1.08 V and 85 C, ss with
       1.32 V and -20 C, and the passives crossed against the transistors.
     - signoff/dev_crossings.toml, run by hand, with the figures in the design
       notes.
   * - G1
     - The receiver IIP3 had no independent check where it binds. The
       mixers' a3 is what is left of the output product after the chain's
       share, so the model gives back the runs it was fitted on, and those
       runs subtract single-tone drift skirts about 9 dB above the product.
     - Serious
     - rxtone moves between fit points (28.50 and 28.60 GHz) and runs at tt
       and slow_cold, read through a fit of the drift with no single-tone
       run, at reltol 1e-4, and refuses its products unless the bin midway
       between the tones sits 20 dB under the weaker one. The a3 is
       interpolated in magnitude and phase, and the model bench runs the
       transistors' gain at 28.5 GHz. The mixer fit itself still subtracts
       single-tone runs at reltol 1e-3: read through the drift fit, its
       guard missed 20 dB at 27 and 30 GHz (design notes), and six runs at
       reltol 1e-4 would more than double the bench's CPU time. It stays on
       the pending list.
     - rxtone_agreement at tt and slow_cold, model_agreement with 28.5 GHz
       among its frequencies, ``tests/test_drift.py``, and
       ``tests/test_model_fit.py`` (polar interpolation).
   * - G2
     - No compression, blocker or large-signal figure was printed, and the
       datasheet gave no usable blocker level.
     - Serious
     - ``make linearity`` sweeps P1dB and B1dB (a blocker at 27.20 GHz
       against a -50 dBm tone at 27.00 GHz) at every corner from seeded,
       settled runs. The IP guarantees the worst corner less 1 dB, rounded
       down: a blocker at -9 dBm and a tone at -4 dBm.
     - The blocker bench at every corner with its own rows blocker_desense
       and blocker_compression, ``tests/test_large_signal.py``, and the
       sweep's results in the design notes and the datasheet. The
       whole-receiver two-tone sweep to -10 dBm a tone was not run and is
       on the pending list.
   * - G3
     - The MGTR cancellation was not guarded against mismatch or supply:
       every auxiliary device and replica was one instance in subthreshold,
       and IF2's auxiliary share followed the supply.
     - Serious
     - Every auxiliary device, replica and PMOS leg as unit instances, drawn
       as units, and IF2's auxiliaries on their own lines (VB2A1 to VB2A3)
       from replica loops whose drains sit one PMOS diode below VDD. That
       version held IF2's auxiliary share within 1 % from 1.08 to 1.32 V, but
       it made every bench about a third slower, and the sign-off run no
       longer fitted in CI's time. It was taken out again and stays on the
       pending list, with the row over mismatch.
     - Covered since by J1: the unit version is back in the design.
   * - G4
     - Image rejection rests on the coupler cancelling the back end's
       imbalance, yet the locked corners always pair ss with wcs passives
       and ff with bcs, and the crossed configuration was never committed.
     - Serious
     - signoff/dev_crossings.toml is committed, with every bench of the
       receiver, and rf was run at ss MOS with bcs passives and ff MOS with
       wcs passives. Nothing failed (26.65 dB or more).
     - The crossed rf runs recorded in the design notes.
   * - H1
     - A skirt guard 100 MHz from a tone reads an IM3 or IM5 bin, and a
       plain window leaks more drift into the IM3 bin than into a bin
       further out.
     - Serious
     - Tones 100 MHz apart, two bins of a 20 ns window, and the guard read
       in the free bin midway between them, at least 20 dB under the lower
       level's product, or the products are refused.
     - rxtone, which prints rxtone_guard_db, and
       ``tests/test_drift.py`` (a drifting record with a known product, a
       line in the guard bin refused).
   * - H2
     - Shorter coupling time constants cannot settle a 4 ns lead without
       costing IF1's tank 3 dB or the test path 2 dB.
     - Serious
     - No time constant was shortened. rxtone fits the drift out of its
       record. The blocker bench and the linearity sweep start each run from
       a short lead-in of itself, with the IF nodes (and in the bench IF2's
       gates) seeded by ``.ic``.
     - rxtone's guard, and the settled check of the blocker runs (two late
       spans within 0.1 dB, ``tests/test_large_signal.py``).
   * - H3
     - Blocker and compression sweeps at every corner and rxtone at two
       corners would take CI to 73 to 90 minutes.
     - Serious
     - CI checks the guaranteed levels with one run a case and corner, and
       the sweeps run in ``make linearity``. The core's configuration
       simulates the merged extracted netlist, and the LO network's fault
       reruns the model bench at fast_cold alone.
     - The recorded CI wall time and bench times in the design notes.
   * - J1
     - The MGTR's guard against mismatch and supply (units, IF2's own
       auxiliary lines) had been taken out to fit CI's time, and the row
       holding the IF-chain IIP3 at every mismatch sample went with it.
     - Serious
     - The unit version is back, leaner: the bias generator's long-channel
       mirrors and legs are one instance each and the short-channel
       replicas two to four (259 MOS against 416), with the same supply and
       mismatch figures. The row if_iip3_samples holds the IF-chain IIP3 at
       every sample at slow_cold on the full bench.
     - if_iip3_samples, the development runs of signoff/dev_aux_bias.toml
       over supply and 30 and 60 samples recorded in the design notes, and
       if_iip3 and mgtr at ss with 1.32 V and ff with 1.08 V.
   * - J2
     - Three quarters of every signal run went into blocks at DC: of the 479
       MOS an rf run loaded, the bias generator held 223 and the controller
       154, and every deck factored with Sparse 1.3.
     - Serious
     - KLU in every transient and AC deck (not .noise). The controller as a
       logic view of its own gate netlist in the benches that only hold a
       mode, its transistors kept in main, modes, startup, power and the
       blocker bench. The bias generator stays transistors. Each step
       checked against half of it, and power moved to 2 ps.
     - Each bench's CPU before and after, the half-step table and the CI
       wall time in the design notes, and ``tests/test_compare_views.py``
       (both views over all 256 input codes). The steps of rf, the blocker
       and the model's two-tone decks fail their half-step check and are on
       the pending list.
   * - J3
     - if_iip3 took its least IIP3 over both levels with no check, and the
       -40 dBm level sat on the record's floor, where the reading is a
       guess.
     - Serious
     - A level counts only where both products stand 10 dB above the
       record's empty bins and the slope to another such level lies within
       3 +/- 0.5. The floor was traced to the tones' start on the coupled
       gates and to the reader's resampling, so the runs are seeded and
       read on the simulator's points, at -34 and -30 dBm a tone.
     - if_iip3, mgtr and if_iip3_samples, which fail with the reason when
       no level counts, ``tests/test_iip3_gate.py`` (a product on a floor, a
       slope of 2, a clean cubic, both orders) and
       ``tests/test_iip3_posts.py``.
   * - J7
     - The datasheet and the notes said that B1dB lies about 5 dB under
       P1dB as a cubic stage gives. A cubic stage puts it 3.0 dB under,
       since a blocker costs a small tone twice the gain that a lone tone
       of the same level loses.
     - Moderate
     - Both corrected: the measured 4.6 to 5.1 dB is 1.6 to 2.1 dB more than
       a cubic stage gives, from IF1's drains leaving saturation and IF2's
       gates near cut-off.
     - The datasheet's blocker section and the design notes' blocker
       sweep, read again.
