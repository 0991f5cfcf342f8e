Design review findings
======================

The plan was reviewed before any design work, by reading and hand arithmetic,
and later a second reading of the plan and the specification added two cases.
Each finding below has the test or run that covers it. Where the part that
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
     - Not built yet: the model bench's mixer fit and the rxtone run (pending
       items ``model`` and ``rxtone``).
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
     - if_iip3 prints flatness_db at every corner. The first cut misses the
       rule on the Q path (about 1 dB), so it stands on the pending list.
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
     - Not built yet: the controller's flow script (pending item ``flow``).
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
     - testgain at slow_cold.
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
     - Not built yet: the planted faults (pending item ``faults``).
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
     - Not built yet: the model bench (pending item ``model``, whose entry
       carries this rule).
