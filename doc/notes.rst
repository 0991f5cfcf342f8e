Design notes
============

Short notes on each design failure met so far, with its cause and fix, and
the run times of the benches. Figures in the notes on the blocks come from
scratch design runs of one block at tt, whose decks were not kept in the
repository. Figures from the project's own benches name the sign-off run and
commit that made them.

Bias generator
--------------

Start-up sense current
   The start-up sink equalled the sensed copy of the constant-gm current
   (5 uA each), so the injector stayed half on and raised the cell current by
   7 %. The sink is now 1 uA against a 5 uA sense, and the injector turns off
   once the cell conducts.

Replica finger width
   At the same VGS, 2 um fingers carry 17 % more current per um than 1 um
   fingers. The main replica uses 1 um fingers, like the IF main devices, so
   that the replica density is the devices' density.

Sinks that moved with the supply
   The uncascoded IREF and constant-gm sinks lost 11 to 19 % of their current
   as their drains moved between 1.08 and 1.32 V, and the constant-gm cell
   moved 7 %, so the main current fell 8 % at 1.08 V. The sinks are now
   cascoded from a two-diode stack matched to the IREF pin, which holds each
   sink at the pin's drain voltage. A single long diode for that cascode bias
   let the IREF share fall 9 % at slow_cold.

Cascode bias held off by the summing mirror
   Fed from the summing node, VB_CAS could hold the whole generator off at
   start-up. It is now fed from IREF alone.

Replica drain voltage and the IF2 loop
   The main replica sat at a different drain voltage from IF1, and at ss the
   IF-to-replica ratio fell 5 %. The replica now sits under its own cascode
   on VB_CAS, at IF1's drain voltage. IF2's drains sit at VDD, so VBM2 comes
   from a loop on a 32-unit replica whose drain is held one PMOS diode below
   VDD, which tracks IF2's DIBL. A 5 uA step settles in about 10 ns with no
   overshoot at tt and fast_cold.

Constant-gm share
   A larger constant-gm share starves slow_cold, where the cell carries only
   about 13 of its 20 uA, and a cascoded cell at a 50/50 share lost 2.4 dB
   there because the cell fell to 9.9 uA. The share is 2 x 20 uA against
   1.1 x IREF. The version before it (1.1 x 20 uA) gave slow_cold 4 dB more
   gain and an IF-chain IIP3 of -3.15 dBm, and the final share brings that
   to -2.47 dBm (schematic runs at commits f59179a and 0f1178e).

Start-up overshoot on VBM
   With the 100 ns supply ramp VBM reaches 1.18 V for about 0.2 us while VB_CAS
   charges. PMOS clamps of 4 and 20 um held it only to 1.08 and 0.90 V and
   were removed. IF1's current stays limited meanwhile by its own cascode,
   whose gate is still low.

Auxiliary trim steps
   Legs with mixed finger widths (0.75 and 1 um) gave uneven TRIM_AUX steps.
   Every leg now uses 0.5 um fingers.

Mixer bias string
   The low-density diode's body effect made each trim step about 1.2 times
   the IR drop of its segment. The segments were rescaled to give 20 mV a
   code.

Monitor switches
   At 2/4 um the monitor error was 8.8 mV at slow_cold, because both devices
   of a gate are near threshold at mid-rail on 1.08 V. At 16/32 um it is
   0.9 mV.

RF input and mixers
-------------------

Coupler detuned by its odd-mode loss
   A textbook even/odd coupler centred at 24 GHz lost 1.0 dB at 27 GHz and
   sat at 97 degrees, because the odd mode's Q is only about Q (1 - k) = 4.4 at
   Q 15. The lumped values were fitted numerically with the loss included,
   with different capacitors at the two ends.

Coupler balance with the mixers on its ports
   The coupler fitted for 50 ohm loads gave 1.2 to 1.7 dB of I/Q amplitude
   error once the mixers were on (image share 0.042 to 0.047 at 20 GHz),
   because the mixers reflect strongly (\|Gamma\| about 0.52) and the through
   to coupled isolation is only about -17 dB. It was refitted with the
   mixers' measured RF and image-band impedances as its loads. In 50 ohm it
   is now unbalanced by design (95 to 105 degrees), so a model of the
   receiver must present about 35 - j50 ohm at RF and 85 - j15 ohm in the
   image band at the coupler's ports. The image share at the 20 GHz image is
   still 0.036, over the 0.03 budget. Two other fits reached 0.031 to 0.033
   but let S11 at 30 GHz rise to -11.5 to -12.8 dB. These port impedances
   leave out the mixers' conversion between sidebands, which the refit below
   had to model.

Coupler refit for image rejection
   The first-cut coupler left 23.0 dB of image rejection at slow_cold and
   30 GHz and 23.8 dB at fast_cold and 24 GHz, nominal. Three fits were
   tried, each checked with the rf bench at every corner:

   1. Fitted to each mixer's measured port impedance at each corner (about
      28 to 35 - j41 to 50 ohm at RF, 67 to 84 - j13 to 33 ohm in the image
      band), with equal lines and the 50 ohm termination. The best predicted
      least IRR was 25.6 dB, because the back end's balance and the coupler's
      image-band ratio move in opposite directions over the MIM corners.
   2. The same with the line inductances and the termination free
      (311/317 pH, k 0.468, 24.6 ohm). Predicted 30.2 dB, measured 26.6 to
      46 dB, but cg at 30 GHz fell 0.35 to 0.46 dB (slow_cold 8.46 dB).
      Each mixer returns about a third of its RF current at the other
      sideband, so its port impedance depends on what the coupler shows it at
      the other sideband, and a fixed load is wrong once the coupler changes.
   3. Fitted against a two-sideband model of the two mixers and the IF back
      end (a 4 x 4 admittance and an output vector a corner and frequency,
      taken from scratch copies of the rf deck with ammeters at the coupler's
      ports), with the MIM and rppd corners. Equal lines of 341.5 pH, k 0.576,
      and a 31 ohm rppd termination. ``signoff sim signoff/festoon_rx.toml rf
      --corner tt,slow_hot,slow_cold,fast_cold --samples 0`` on the schematic
      of commit 1e813b3 gave a least nominal IRR of 27.13 dB (slow_hot,
      24 GHz), S11 at most -16.9 dB, and cg 0.06 to 0.10 dB lower at 30 GHz.
      The fit puts the coupler's image-band ratio where it cancels part of the
      back end's own imbalance (the IF chain and hybrid weigh Q against I by
      1.027 at -90.0 degrees at tt, 1.078 at -89.1 degrees at the slow
      corners and 1.000 at -92.3 degrees at fast_cold), so a change to the
      hybrid or the IF stages needs a new fit. A 50 ohm termination with the
      other values kept costs about 9 dB.

Hold capacitor
   A 0.25 pF hold capacitor lost 0.5 dB against 0.2 pF. With about 0.4 pF on
   the node the two-path band falls below the 2 GHz IF. The hold capacitor is
   0.2 pF, which also leaves room under the 0.5 pF node budget for IF1's
   coupling capacitors and the test switch.

rhigh width
   The IF-node resistors came out at 21.9 kohm instead of 20 kohm, because
   the rhigh model narrows the drawn width by 0.08 um. They are now
   l = 6.08 um at w = 0.5 um, which gives 20.0 kohm.

ngspice parameters
   ``pi`` is not defined in numparam expressions inside a subcircuit, so the
   inductor model writes 2 pi as a number.

IF stages
---------

Sign of the main device's gm3
   At 10 uA/um and L 0.13 um the main device's gm3 is positive in this kit,
   and it only crosses zero at VGS 0.61 to 0.67 V (30 to 50 uA/um). Lower
   biased auxiliaries on the same output add gm3 instead of cancelling it.
   Each auxiliary's drain goes to the opposite side's output, so its gm3
   subtracts from the main device's. Each auxiliary keeps its own coupling
   capacitor and its own 20 kohm gate resistor.

Second harmonic at IF2
   Without a common-mode path at IF1's output, the second harmonic at IF2's
   gates mixed with the tones and left an IM3 in quadrature that no
   auxiliary can cancel, and the MGTR improvement stayed at 0 to 4 dB. IF1
   has a common-mode trap (0.2 pF from each output to a shared node, then
   4.8 nH and 30 ohm to VSS). A small, sharp trap made the two IM3 products
   unequal. The larger trap with series damping fixed that.

Static gm3 against the chain
   Auxiliary widths that flatten the static gm3 over-cancel in circuit (the
   chain's IIP3 fell from -3.2 to -7.1 dBm), because the drain swing already
   removes part of the main device's gm3. The widths were tuned with the
   chain's two-tone run. The auxiliaries carry 1.2, 0.36 and 0.08 % of the
   main current in IF1 and about 0.25 % each in IF2.

Tanks
   IF1 uses 9.9 nH at a loaded Q of 1.9 (about 240 ohm a side), because the
   trap capacitors take part of the tuning. IF2 uses 6.5 nH with a 0.79 pF
   MIM, peaking at 1.79 GHz with a loaded Q of 1.4. IF2 runs 2.5 mA a side
   rather than 2.2 for gain.

IF hybrid
---------

Port impedances
   IF2 delivers more power into a higher load, so the hybrid's inputs sit
   at 100 ohm a side while the load is 100 ohm differential. The hybrid is
   two coupled-inductor couplers (one a side) at 100 ohm a side, sized
   numerically for a 3 dB quadrature split at 2 GHz with the Q 12 loss
   included (9.76 nH, k 0.8, 470 fF across the ends), followed by a
   high-pass L-match from 100 to 50 ohm a side. Its shunt inductor also
   returns the through line to VSS, and its series MIM keeps DC off the
   pins. The isolation port is terminated in 100 ohm a side of rppd, the
   coupler's own impedance, rather than the 2 x 50 ohm of the first plan,
   so it needs no second match.

Controller netlist
------------------

Yosys check
   ``check -assert`` failed because the kit cells had no known pins. The
   Liberty is now read with ``read_liberty -lib`` before the RTL.

Netlist converter
   The Verilog-to-SPICE converter accepted a connection list with a missing
   comma. The connection check was tightened and a test case added.

Controller benches and flow
---------------------------

Logic bench
   ``signoff sim signoff/festoon_rx.toml logic --corner tt`` on commit
   1bcc564 gave failures = 0 over all 256 input vectors in Verilator and
   failures = 0, unknowns = 0 in the Icarus reset test, in 8 s. A wrong known
   reset value counts as a failure and only x or z as an unknown, so
   logic.failures is printed by both simulations. With the MON_SEL fault
   applied to a copy the vector bench gave failures = 128, one for each
   vector with RST_N high.

Flow without a clock
   With no clock the stock flow reported no violations and timed nothing
   (worst slack INF). With the virtual clock removed from the SDC on a copy,
   flow/ctrl_flow.py stopped on check_setup's missing input delays and
   printed no figure.

Flow and timing
   ``signoff sim signoff/festoon_rx.toml flow --corner tt`` on commit
   1bcc564 took 66 s of wall time on 2 cores (ORFS 63 s). It gave
   violations = 0, slack_slow_ns = 4.551 (setup, hold 4.844) and
   slack_fast_ns = 4.348 (hold, setup 5.403), with a 10 ns virtual clock,
   2 ns input and output delays, 0.15 pF on every output and a 5 % derate.
   The block has 56 cells and 231 fill cells in a 60 um core, which the
   kit's power grid needs (PDN-0185 on the smaller automatic core). Fill
   cells are placed before detailed routing. The 0.15 pF load comes from a
   scratch ngspice run at tt (about 51 fF a 30 um test switch plus 20 fF of
   wire), which was not kept.

Integration
-----------

Sideband of the IF hybrid
   The first whole-IP run (``signoff sim signoff/festoon_rx.toml main`` on
   the working tree after commit aff4b8e, with the first drafts of the RF
   blocks) gave -11 dB of conversion gain at every corner. With the
   low-side LO, Q leads I by about 90 degrees at the IF for the desired
   tone, while the hybrid adds its QP input lagging its IP input, so
   the desired tone landed in the hybrid's null and the image came through
   (a scratch copy of that deck with the image tone gave +10.4 dB). The Q
   path now drives the hybrid's IP port
   and the I path its QP port, which gave 10.2 dB in the main bench at tt
   (the same command, committed as 26b547d).

Path selection in the decks
   A deck looped over the paths as ``foreach path i q`` and tested
   ``if $path eq i``. ngspice reads ``i`` and ``q`` there as vector names, so
   the Q pass stopped with "vector q is not available". The bench harness now
   takes a numeric ``path`` parameter (0 both, 1 I only, 2 Q only) from which
   it sets the two PATH_SEL pins.

Integration and run time
------------------------

Time step of the two-tone runs
   A 5 ps step left a numerical IM3 floor of -88 to -91 dBc, as large as the
   product itself with the auxiliaries on at -40 dBm a tone. One -40 dBm run
   of the I path in test mode at tt (whole IP, 24 ns, the deck that signoff
   generated for the main bench at commit 26b547d with its control block
   replaced) was compared across settings, with IM3 of the lower and upper
   product and the IIP3 it gives:

   ==========================  =======  =====================  =========
   setting                     CPU      IM3 (dBc)              IIP3
   ==========================  =======  =====================  =========
   gear, reltol 1e-4, 1 ps     4.1 min  -86.4 / -88.8          +3.2 dBm
   trapezoidal, 1 ps           3.8 min  -85.2 / -87.3          +2.6 dBm
   trapezoidal, 2 ps           2.2 min  -87.3 / -89.7          +3.6 dBm
   gear, reltol 1e-4, 2 ps     2.4 min  -87.7 / -90.1          +3.8 dBm
   ==========================  =======  =====================  =========

   The two-tone benches use gear at 2 ps, within 0.7 dB of the 1 ps run at
   half its cost. KLU gave no useful speed-up on the RF runs.

Cost of a time point
   A whole-IP transient costs about 14 ms a time point on one thread, and an
   RF run of 5 ns needs 5,000 to 7,000 points (70 to 120 s). The step is set
   by truncation error at 27 GHz, not by the maximum step.

Tolerance of the single-tone runs
   The same 27 GHz main run at tt took 120 s with gear at reltol 1e-4 and
   74 s at reltol 1e-3, with conversion gains 0.02 dB apart, and the
   trapezoidal rule at reltol 1e-3 gave 0.2 dB less in 70 s. The single-tone
   benches (rf, main, testgain, power) use gear at reltol 1e-3.

Run time on this machine and CI's limit
   The last landing's CI took 4243 s. The machine of this change is slower:
   an rf deck at tt took 782 s of CPU with little else running, and 960 s at
   a crossed corner with other runs sharing the machine, against 499 s in
   the CI run of commit 3f544c3. At 1.6 to 1.9 times the cost, the sign-off
   run of the last landing would take about two hours here, the limit of a
   CI run, so this change cut its cost as follows:

   - The core's configuration simulates the merged extracted netlist
     (commit 651e464). Its whole run, layout fault included, took 4.5 min
     of wall time (``signoff run signoff/rx_core.toml`` on commit f7db166),
     where the faulted tt run on Magic's netlist had taken 26 min alone.
   - The LO network's fault is aimed at one corner of the model bench
     (fast_cold) instead of four. With the fault applied, the model bench
     at fast_cold took 2937 s of transistor CPU and gave rx_iip3_dbm
     -5.01 dBm, below the row (``signoff sim signoff/festoon_rx.toml model
     --corner fast_cold`` on a copy of commit a3ac0a4 with the fault's patch
     applied).
   - rf runs 4 ns and reads the last ns instead of 5 ns: at tt the figures
     moved by 0.012 dB (cg), 0.03 dB (irr) and 0.01 dB (S11), and the deck
     took 640 s of CPU against 782 s (``signoff sim`` of the rf deck on
     commit a28f142 and of scratch copies with the longer step, on the same
     commit, and with the shorter run, on commit a3ac0a4, not kept).
     A maximum step of 2 ps instead of 1 ps took 528 s but moved cg at
     30 GHz by 0.27 dB, irr at 27 GHz by 0.94 dB and S11 at 30 GHz by 2.9 dB,
     so it was not kept.
   - The auxiliary pull-down fault is caught by the mode walk's
     mode_errors row instead of mgtr. With the patch applied, modes gave 49
     errors in 16 steps at every corner in 102 s of wall time for the four
     (``signoff sim signoff/festoon_rx.toml modes`` on a patched copy of
     commit 8d3c3d7), where the mgtr rerun is one two-tone deck
     of about 17 min at the end of the sign-off run.
   - The unit version of the auxiliary bias was taken out again (see
     "Auxiliary bias over mismatch and supply").

   CPU time of one run of each bench on this machine, one thread a run,
   with other runs sharing the machine (``signoff sim`` on commits 55b501a
   to 59bb861, whose design is the final one, unless marked):

   ==================  ============  =========================================
   bench               CPU a corner  run
   ==================  ============  =========================================
   rf                  640 s         tt, 4 ns runs, nominal
   model               4916 s        slow_cold, with rxtone, 3 workers
   model               4562 s        tt, with rxtone, 6 workers
   model (faulted)     2937 s        fast_cold, no rxtone, 4 workers
   blocker             705 to 736 s  slow_hot and fast_cold
   power               196 s         tt, unit version (commit 25f7fe0)
   ==================  ============  =========================================

   With 24 rf decks, the model bench at four corners and its faulted run,
   the blocker bench at four corners and the other benches as in the last
   CI run scaled by the machine's speed, the sign-off run adds up to about
   50,000 s of CPU, about 110 min on 8 cores. That is over the 60 min aim
   and close to CI's limit. No whole CI run of the final commit was made in
   this change. The one started on commit 25f7fe0 (with the unit version)
   was stopped after the first wave of rf decks, at about 21 min a deck.

Conversion gain at slow_cold
----------------------------

The cg row (at least 8 dB from 24 to 30 GHz, every corner) is missed at
slow_cold on the schematic. The least gain is at 30 GHz in every corner. The
IF chain carries most of the spread over process: its in-circuit gain
(testgain, I path) is 4.0 dB at slow_cold, 7.2 dB at tt and 9.6 dB at
fast_cold, because the constant-gm share is only about half of the main
current and the other half is IREF, which holds current rather than gm.

Attempt 1, the first cut
   ``signoff run signoff/festoon_rx.toml`` on the first-cut schematic (commit
   dfa5c43): 11.05 dB at tt, 8.19 dB at slow_hot, 7.90 dB at slow_cold and
   13.72 dB at fast_cold, each at 30 GHz.

Attempt 2, IF1 load raised
   IF1 gain costs no current, so the de-Q resistor of IF1's tank went from
   320 to 380 ohm (about 240 to 275 ohm a side, loaded Q 1.9 to 2.2).
   ``signoff run signoff/festoon_rx.toml`` at commit 6a0d906: 12.10 dB at tt,
   9.22 dB at slow_hot, 8.92 dB at slow_cold and 14.81 dB at fast_cold, so
   the row is met at every corner. The same change raised the MGTR
   improvement at tt from 6.03 to 7.36 dB, because IF2, which has the larger
   MGTR benefit, now sets more of the chain's IIP3. It cost passband
   flatness (the Q path went from 0.93 to 1.06 dB at tt) and some image
   rejection margin (least sample 20.6 dB at slow_cold, from 21.0 dB).

Drawn core
----------

Core boundary
   The IF coils (IF1 tanks, the trap coils and IF2's chokes) moved out of
   rx_if1 and rx_if2 into rx_ifload, so rx_core holds kit devices only and
   is drawn whole. IF2's main gates got their own bias line, VBM2, so that
   IF2 can be biased apart from IF1.

Unit instances
   The kit draws one threshold and one length shift per instance, so a
   125-finger device mismatches as one device. The IF1 main devices are now
   five units of 25 fingers a side, IF2's four units of 43 (172 um, 0.6 %
   under the first cut's 173 um) and each mixer switch four units of three
   2 um fingers. The layout draws the same units, interleaved ABBA.

One device a finger
   Magic extracts every gate finger as its own transistor, 2,308 in the
   core. With that netlist the power bench at tt took 5 min 36 s of CPU
   against 40 s on the schematic, which would have put the whole sign-off
   far past its budget. flow/merge_fingers.py merges each group of parallel
   fingers back into the schematic's units, sharing out their junction areas
   by finger count and keeping every capacitor, and the receiver's benches
   simulate that netlist (42 s, power 17.72 mW against 17.67 mW with one
   device a finger). The core's own configuration still judges Magic's
   netlist as it is.

Wiring capacitance
   The first extracted runs (``signoff sim signoff/festoon_rx.toml main
   testgain --corner tt`` and ``--corner slow_cold`` at commit 5cd60a5) gave
   7.47 dB at tt and 4.03 dB at slow_cold in the main bench, against 12.4 and
   9.4 dB on the schematic. The drawn core carries about 87 fF on each IF
   node, 214 fF on each IF1 tank node and 173 fF on each IF2 output, where
   the schematic's estimates were 15, 10 and 20 fF. The IF1 tank fell to
   1.70 GHz. IF1's coils went from 9.9 to 7.4 nH, IF2's tank MIMs from 0.79
   to 0.6 pF, and the hold capacitors from 0.2 to 0.11 pF, which keeps the
   IF node's total near the schematic's. That gave 10.53 dB at tt and
   7.65 dB at slow_cold (same commands on the tree committed as d216258). Scratch runs of
   the main bench at tt with groups of the extracted capacitors removed show
   where the rest goes: the IF nodes 1.1 dB, the IF gates' couplings to
   each other 1.0 dB and to VSS 0.7 dB, the RF and LO nets 0.6 dB, the IF
   gates' couplings to the stage outputs 0.2 dB.

P and N twins in the layout
   The first drawn core gave a P/N share of 0.0086 at the IF outputs
   (core_balance at tt), against 0.0005 on the schematic, because P and N
   nets saw different neighbours (IF1's auxiliary gates differed by up to
   12.6 fF, and OIN coupled 4.7 fF more into IF2's gate than OIP). Each block
   is now drawn as its left half and placed twice, mirrored about the block's
   centre, with one crossover of the drain and gate pairs on the centre line.
   The share fell to 0.0015, and with the compact floorplan below to 0.0011.

Compact floorplan
   Step by step (each step DRC clean and LVS matched, figures per net of the
   I path in fF): the pair lanes spaced and the gate straps 2 um apart
   brought IIP from 111.5 to 73.9 and the gate-to-gate couplings from 14 to
   19 fF to 4 to 6 fF; IF1's input MIMs joined on TopMetal1 at the block's
   centre and the 4 pF VB_CAS MIM lifted to an upper tier brought IIP to
   54.9; narrower RF and LO straps and the mixer's VB MIM on the upper tier
   brought GIP to 16.3 and RFI to 19.7; the IF1 drain risers beside the
   crossing brought sp to 201.5. The final core (1033.6 x 159.9 um) carries
   52.7 on IIP, 16.3 on GIP, 16.6 on RFI, 65.6 and 72.1 on IF1's and IF2's
   gates, 162 on M1IP and OIP. Most of what is left on the gates is to VSS:
   the Metal2 gate strap's edge along the row, the poly ends over field and
   the bottom plate of the 36 um coupling MIM.

Retune for the drawn core
   With the compact core and the bias generator's unit version, the main
   bench gave 11.52, 11.94 and 11.81 dB at tt, slow_cold and fast_cold
   (``signoff sim signoff/festoon_rx.toml main testgain --corner
   tt,slow_cold,fast_cold`` on commit 669d115, extracted). An AC sweep of
   the test-mode chain at tt put IF1's tank above 2 GHz. IF1's coils went to
   8.6 nH and IF2's tank MIMs to 0.54 pF, which gave 8.25 dB at 2 GHz with
   the products at 1.85 and 2.15 GHz 0.9 and 0.6 dB down, the flattest of
   twelve pairs tried. The hold MIMs went to 0.15 pF, which with 53 fF of
   wiring keeps the IF node near the 0.2 pF where the coupler was fitted.

Coupler termination after the layout
   On the extracted core the least nominal image rejection fell to 23.45 dB
   (slow_hot, 24 GHz, rf bench on all four corners with ``--samples 0``).
   Scratch copies of that deck at 24 GHz with the isolation termination's
   rppd at l = 1.0, 1.3, 1.6, 2.14, 2.8 and 3.6 um gave 20.96, 24.63,
   26.77, 23.45, 19.28 and 16.37 dB at slow_hot (23.39, 29.53, 35.11, 25.31,
   20.03 and 16.87 dB at tt). At l = 1.6 um (about 25 ohm) the rf bench at
   every corner gave a least nominal image rejection of 24.29 dB (slow_hot,
   30 GHz), with cg and S11 unchanged within 0.05 dB.

Planted faults
   The layout fault was chosen from candidates on the balanced layout, each
   run with DRC, LVS and core_balance at tt: the Q half translated instead
   of mirrored breaks the shared lanes at the centre line and fails LVS and
   DRC, so it never reaches the row; the pair-length step dropped gave
   0.0050; the drain crossovers left out 0.0014; IF2 written AABB 0.0014;
   IF2's output lanes swapped 0.0015. The shield between IF2's output lanes
   and its gate lanes left out gave 0.032, and after the compact floorplan
   the same slip needs the empty tracks beside that shield gone too, which
   gives 0.0125 against the row's 0.01. That patch is the layout fault. The
   circuit fault for a short bench drives the auxiliary pull-downs from
   AUX_ON itself. ``signoff sim signoff/festoon_rx.toml mgtr --corner tt`` on
   a patched copy of the tree just before commit 3f544c3 (the same
   rx_bias, an earlier tuning of the IF tanks) gave an MGTR improvement of
   -7.5 dB against the row's 6 dB.

Crossed corners
---------------

Beside the four locked corners, the blocks' short benches were run by hand
through signoff/dev_crossings.toml (``signoff sim signoff/dev_crossings.toml
main testgain startup modes stability power --corner C`` on the tree of
commit 3f544c3, extracted core). ff_low_hot is ff at 1.08 V and 85 C,
ss_high_cold ss at 1.32 V and -20 C, and the passives are crossed against the
transistors at the cold corners' supply (ss MOS with bcs resistors and
capacitors at 1.08 V, ff MOS with wcs at 1.32 V).

===============  =======  ========  ======  =======  =========  ========  ========
corner           main cg  delta     cnode   power    settle     mon err   mu min
===============  =======  ========  ======  =======  =========  ========  ========
ff_low_hot       11.39    0.76 dB   520 fF  19.0 mW  0.57 us    0.10 mV   1.0014
ss_high_cold     12.81    0.53 dB   560 fF  17.7 mW  0.90 us    0.19 mV   1.0013
ss_bcs_passives  12.61    0.62 dB   519 fF  15.6 mW  0.63 us    1.11 mV   1.0014
ff_wcs_passives  12.18    0.55 dB   567 fF  18.0 mW  0.86 us    0.09 mV   1.0014
===============  =======  ========  ======  =======  =========  ========  ========

Every block works at each crossing and every row that these benches carry is
met there (the mode walks had no errors in 16 steps, and each least mu sits
at 298.5 GHz with \|S21\| under -63 dB). Nothing needed mending, so no crossing
is kept as a row. The IF node's capacitance is over its 0.5 pF budget at
every crossing, as at the locked corners, while the test-mode gain stays
within 0.76 dB of the in-circuit gain. The same benches on the first cut
(main and startup at each crossing, before any of this work) had shown no
failure either.

The RF bench was not among those runs, and image rejection is the row that
the crossings threaten most. The coupler's fit cancels the back end's own I/Q
imbalance, which follows the MOS corner, while the coupler follows the MIM
corner, and the locked corners always pair ss with wcs and ff with bcs. So rf
was run at both passive crossings, nominal (``signoff sim
signoff/dev_crossings.toml rf --corner C --samples 0`` on commit f7db166,
extracted core, about 15 min of CPU each on a shared machine):

===============  ============  ============  ============  ===========
corner           irr 24 GHz    irr 27 GHz    irr 30 GHz    cg, S11
===============  ============  ============  ============  ===========
ss_bcs_passives  29.93 dB      32.88 dB      37.50 dB      12.46 dB, -18.4 dB
ff_wcs_passives  29.64 dB      26.65 dB      27.31 dB      11.76 dB, -15.6 dB
===============  ============  ============  ============  ===========

Both crossings hold image rejection 6.6 dB or more above the 20 dB row.
ss MOS with bcs passives gives 29.93 dB, more than slow_cold's 25.5 to
27.4 dB over its samples, and ff MOS with wcs passives gives 26.65 dB, less
than fast_cold's 28.8 to 32.9 dB but more than slow_hot's 23.7 dB, the least
of the locked corners (those ranges from the CI run of commit 10c328e). So
the crossings move image rejection by 2 to 6 dB against the paired corner of
the same MOS, in either direction, and neither comes near the worst locked
corner. Nothing failed, so nothing was mended, and no crossing is kept as a
row. Mismatch samples were not run at the crossings.

Gain over mismatch
------------------

The first cut's rf samples (``signoff run`` at commit 6a0d906) gave
conversion gains from 1.2 dB below to 2.7 dB above nominal at every corner,
7.70 to 12.14 dB at slow_cold against 8.92 dB nominal. Operating points of
30 seeds at tt on commit e374a44 (IF devices and switches already split into
units, schematic) gave a sigma of 4.4 mV on VBM, 7.0 % on IF1's current,
4.8 % on IF2's, 3.9 % on the replica and 7.4 % on the constant-gm share sink.
The causes, with figures:

- The main replica was one instance. A 2 nm length shift at L 0.13 um moves
  its current by 3.0 %, and its threshold sigma of 3.4 mV by about 4.3 %,
  about 5 % together, against 1.9 % for an IF1 side of five units.
- The constant-gm share mirror was small (8.5/0.5 um against a 4/0.5 um
  diode), which gave the 7.4 %.
- The gain follows the currents. A quick AC figure and the rf bench agree
  sample by sample (+0.66 against +0.69 dB, -0.43 against -0.35 dB).

The review's sample 4 (VBM 20 mV high, IF1 at 1.42 mA) does not come back on
e374a44, which already had the IF devices in units.

Operating points at tt on the bias generator's unit version (commit f59179a,
schematic), currents in uA unless marked:

=========  ======  ======  =======  =========  =====  ===========  =========  =========  =======
run        VBM     VBM2    replica  replica 2  cgm    IF1 I/Q mA   IF2 I/Q    psum       rf cg
=========  ======  ======  =======  =========  =====  ===========  =========  =========  =======
nominal    0.5537  0.5495  301.2    346.7      21.53  1.084/1.084  2.45/2.45  99.5       11.83
sample 1   0.5522  0.5453  300.8    345.3      21.74  1.062/1.051  2.30/2.33  99.2       11.45
sample 2   0.5507  0.5455  298.7    340.9      20.98  1.061/1.071  2.34/2.33  98.1       11.47
sample 3   0.5541  0.5478  299.0    342.3      21.25  1.101/1.116  2.44/2.43  99.3       11.80
sample 4   0.5537  0.5477  304.9    352.9      22.12  1.081/1.112  2.35/2.38  101.1      11.80
sample 5   0.5510  0.5484  303.1    344.5      21.72  1.056/1.064  2.46/2.49  100.1      11.65
=========  ======  ======  =======  =========  =====  ===========  =========  =========  =======

Over 30 seeds that version gives a sigma of 2.1 mV on VBM, 3.2 % on IF1's
current, 2.5 to 3.2 % on IF2's and 0.26 dB on the gain. The reference mirror,
the sinks, the constant-gm cell, the summing mirror and every trim leg are
unit instances (at least four, mirrors at L 1 or 2 um), the main replica has
36 units and IF2's 32. Adding devices reshuffles the draws, so a sample number
before and after is not the same draw.

Gain over corners
-----------------

The first cut's IF chain gained 4.0 dB at slow_cold, 7.2 dB at tt and
9.6 dB at fast_cold (testgain, I path). A quick AC figure of the I path from
the IF node to the load at 2 GHz (commit e374a44, schematic) reproduces that
5.6 dB spread with a fixed 1.5 dB offset. By cause, at slow_cold and
fast_cold:

- Bias current, -3.97 and +1.72 dB (-1.54 dB at slow_hot). The supply moved
  it through the generator by about -1.4 and +1.3 dB (see the sinks above),
  and the replica's drain voltage by a few per cent more.
- gm at a fixed current, +0.72 and +1.20 dB (-0.66 dB at slow_hot).
- Tank tuning at the MIM corners, -0.25 dB at wcs and +0.10 dB at bcs.
- Resistor corners, +0.36 and -0.43 dB from IF1's de-Q resistor at a fixed
  current, which the constant-gm share cancelled to 0.07 dB.
- Supply at a fixed current, 0.1 dB.

With the generator's sinks cascoded, the replica at IF1's drain voltage and
the IF2 loop, testgain's in-circuit I-path gain is 8.30, 8.14, 7.54 and
8.54 dB at slow_cold, tt, slow_hot and fast_cold (commit f59179a, schematic),
a spread of 1.0 dB. IF1's load stayed as it was, because with a current-led
bias the resistor corner moves the gain by only 0.03 dB.

Receiver model
--------------

How the model is fitted
   The model bench (bench/model.py) runs, at each corner, test-mode
   two-tone runs of each IF chain and normal-mode two-tone runs of the whole
   receiver at 24, 27 and 30 GHz, all on the extracted core. The IF nodes
   cannot be read at the IM3 bins with the LO on: a filtered probe and the
   plain node both showed a floor near -59 dBc there that rose with the level
   at about 1 dB/dB, while the output's products rose at 2.8 to 2.9 dB/dB. So
   the receiver's products are read at the output and referred to the IF
   nodes through each chain's test-mode gain at the product's frequency,
   less the chain's own a3, which leaves the a3 that both mixers share
   (festoon.model_fit.mixer_a3_at_output). The mixers' ratio (IF node over
   port voltage) comes from the same runs.

Slow gain drift
   A whole-receiver two-tone run at tt, 27.00 and 27.05 GHz, -24 and -18 dBm
   a tone, 24 ns (scratch decks from the main bench's deck, tree of commit
   2aaa322 with the core extracted), gave IM3 slopes
   of -1.9 and 0.0 read plainly: the skirts of the drift (-47 dBc) sat on
   the IM3 bins. Runs with each tone alone at -24 dBm hold those skirts, and
   taken from the two-tone bins (scaled to each level) they left slopes of
   2.78 and 2.88 and an IIP3 of +5.2 dBm. Every normal-mode two-tone run of
   the model bench now has its two single-tone runs, and prints its slopes.

Port impedances
   The coupler was fitted against about 35 - j50 ohm (RF) and 85 - j15 ohm
   (image band). With those fixed in the model, its conversion gain missed
   the transistors' by 0.78 dB at tt and 1.32 dB at slow_cold (model bench
   runs by ``signoff sim`` on the working tree of commit 9e07167). The bench now
   solves each port's load from the measured port voltages through the
   coupler's own Y matrix (an AC run of rx_coupler at the same corner),
   which gave 22 - j41 and 24 - j46 ohm at 27 GHz and 68 - j33 and
   71 - j33 ohm at its image, at tt. The conversion gain then agreed within
   0.28 dB at tt and 0.39 dB at slow_cold (the same runs repeated by hand on
   the working tree after commit 0574533).

Spectrum of rxtone
   The output spectrum of the CI run on commit 10c328e (tt, -24 dBm a tone,
   20 ns, rectangular window of whole periods) was read from 1.8 to 2.2 GHz.
   The tones sit at -18.8 and -19.1 dBV, and the IM3 bins at -67.6 and
   -68.2 dBV. The runs with one tone alone put -68.0 and -68.3 dBV in the
   same bins, a skirt that falls to -80 dBV 200 MHz from the tone, so at
   this level the product left after the subtraction lies about 9 dB under
   the skirts. It rises 12 dB by -18 dBm, and the two levels' slopes of 2.79
   and 2.88 say the subtraction holds, but a numerical error of a few per
   cent in the skirts would move the lower level's product by a dB. The
   IIP3 taken is the lower of the two levels'.

Bench slips while the model bench was written
   The IF chain's fit first read a tone plan that the deck did not run: the
   bench moved its test tones to 1.875 and 2.125 GHz without setting the
   harness's ftest1 and ftest2, and read an IIP3 of 0.016 V at the IF node.
   The deck now sets both. The same change first used a 4 ns window, which
   holds 7.5 periods of 1.875 GHz, and the phasor code refused it; the
   window is now a whole number of periods of every line it reads.


Tone spacing, three attempts at the rxtone row
   The model's IIP3 at 27 GHz and tt against rxtone's transistor run
   (27.00 and 27.05 GHz):

   1. Mixer fit with tones 250 MHz apart and fixed ports, IF chain at 1.95
      and 2.05 GHz: model +3.72 dBm, rxtone +5.19 dBm, 1.47 dB apart.
   2. Solved ports, IF chain also 250 MHz apart: model +3.98 dBm, rxtone
      +5.66 dBm (rxtone at reltol 1e-3), 1.68 dB apart. At 250 MHz the IF
      chain's intercept at its node was 0.70 V against 1.26 V at 100 MHz,
      so the products depend on the tone spacing.
   3. Mixer and IF chain fitted with tones 100 MHz apart: model +5.14 dBm,
      rxtone +5.66 dBm (still at reltol 1e-3), 0.52 dB apart, within the
      row's 1 dB. In the CI run on commit 10c328e, with rxtone at reltol
      1e-4, rxtone read +5.19 dBm (slopes 2.79 and 2.88) and the model
      +5.14 dBm, 0.06 dB apart. The conversion
      gain agreed within 0.38 dB and the image rejection of the model was
      25.2 to 27.3 dB against the transistors' 26.5 to 35.1 dB (the model's
      mixer has no conversion between sidebands).

   These were ``python3 bench/model.py`` runs at tt on the development tree
   between commit 9e07167 and the commit that set the 100 MHz spacing, each
   in its own folder with the signoff header and netlist of a
   ``signoff sim`` run. rxtone runs at reltol 1e-4, because at 1e-3 its
   low product's slope read 3.40, at the edge of the 3 +- 0.4 window.

The circuit fault that must move a model figure
   Each candidate was applied to a copy of the tree and the model bench run
   at slow_cold, the corner with the least receiver IIP3 (+3.17 dBm clean,
   ``signoff sim signoff/festoon_rx.toml model --corner slow_cold`` with the
   100 MHz fits, before the image runs were added). The row needs -3 dBm.

   ==============================================  =====================  =========================
   slip                                            fits                   receiver IIP3 (model)
   ==============================================  =====================  =========================
   rx_lo, I gate MIM 12.85 x 2.85 um (typo)        250 MHz, fixed ports   +0.77 dBm (clean +1.73)
   rx_bias, auxiliary master PMOS L 5 um           100 MHz                +3.48 dBm
   rx_bias, VBA1 and VBA3 swapped in the pin list  100 MHz                +3.18 dBm
   rx_bias, third auxiliary replica PMOS 20 um     250 MHz                +2.66 dBm (clean +2.59)
   rx_ifload, I trap coil 8.4 nH for 4.8 nH        250 MHz                +3.68 dBm (clean +2.59)
   rx_bias, I mixer pull-down on AUX_ON            250 MHz                bench refused: slope 2.39
   rx_bias, cascode bias resistor 3 um for 30 um   100 MHz                +1.7 dBm, cg 9.1 dB
   rx_ifload, both trap coils 48 nH for 4.8 nH     100 MHz                +3.31 dBm
   rx_bias, first auxiliary PMOS gate on VBM       100 MHz                +3.11 dBm
   rx_lo, LO shunt inductor 180 pH for 680 pH      100 MHz                -0.09 dBm
   rx_lo, LO shunt inductor 68 pH for 680 pH       100 MHz                -5.60 dBm (tt -4.97)
   ==============================================  =====================  =========================

   The mixers are passive and the receiver's IIP3 sits 6 dB over the row at
   its worst corner, so most slips moved it by 3 dB or less, and a slip that
   turns one mixer off made the bench refuse the product (a crash, which
   catches nothing). The LO network's shunt inductor written as 68 pH (a
   dropped digit) shunts each LO input with about 11 ohm at 25 GHz, starves
   both mixers' gates, and moves the model's receiver IIP3 below the row
   while the products stay cubic (slopes 2.63 to 2.71). It is the planted
   fault for the rx_iip3 row (tests/faults/lo_shunt_inductor_typo.patch).
   At tt its rxtone products rose at 2.56 dB/dB and were refused, which now
   leaves rxtone's own row unmeasured rather than the model's figures. In
   ``signoff run signoff/festoon_rx.toml --only faults`` on a clean clone of
   commit 23628df, the faulted model bench gave -4.97, -4.89, -5.60 and
   -5.01 dBm at tt, slow_hot, slow_cold and fast_cold, each below the row.
   That run was stopped while it re-ran the whole clean spec as its
   baseline, so it printed no verdict; the clean rx_iip3 figures are those
   of the CI run on commit 10c328e (+3.17 to +5.46 dBm).

Open findings
-------------

IF node capacitance
   testgain prints each path's IF node capacitance at 2 GHz from an AC
   admittance. It was 502 fF at tt and 517 fF at slow_cold on the schematic
   (``signoff sim signoff/festoon_rx.toml testgain`` on the tree committed as
   21a10c4, before the core was drawn) and is 533 to 553 fF with the
   extracted core (CI run on commit 3f544c3), over the 0.5 pF budget. The
   test-mode gain, which the budget protects, stays within 0.85 dB of the
   in-circuit gain. The hold MIMs could give back about 40 fF at a cost in
   image rejection, because the coupler was fitted to the node's present
   total. It stays on the pending list.

IF passband
   if_iip3's flatness is 0.95 dB at tt and 1.36 to 1.44 dB at the other
   corners (same CI run), so the referred IIP3 is the lower figure there.
   The rule of 0.5 dB is replaced by the referred figure.

Thin margins
   In the same CI run the least image rejection is 23.66 dB (slow_hot,
   sample 2), the least mu 1.0013 at 298.5 GHz, where \|S21\| is under
   -63 dB and the stage is nearly lossless, and the IF-chain IIP3 at
   slow_cold -3.49 dBm. The layout fault lifts core_balance's share to
   between 0.0102 and 0.0118 at slow_hot, slow_cold and fast_cold, just over
   the row's 0.01, so a retune of the IF2 outputs can hide it, and the fault
   must be checked again after any change there.

Waveforms read
   From the CI run on commit 3f544c3: the startup bench's 100 ns ramp at
   slow_cold (VBM overshoots to 1.08 V between 0.1 and 0.2 us while VB_CAS
   charges, as noted above, and every bias holds its final value from about
   1 us to the run's end at 40 us), and core_balance's four IF outputs at tt
   (each side 22 mV peak to peak in the last ns, I and Q identical, the
   common-mode level 1.183 V on all four). The per-sample operating points
   are in the table above. The if_iip3 two-tone spectra were read only as the
   printed slopes and figures in this change, not as spectra.


Two-tone runs read through the drift
------------------------------------

Where the drift comes from
   One tone at 27 GHz and -24 dBm was run in normal mode for 100 ns at tt
   with the LO on from t = 0 (bench/drift.sp, run as
   ``signoff sim signoff/dev_drift.toml drift --corner tt`` on the tree of
   commit 651e464 with the deck added, extracted core, 30 min of wall time).
   The tone's output amplitude and the DC levels were read over 10 ns
   windows (phasors of festoon.phasor, and time averages of each node):

   ========  =========  =========  =========  =======  =======  =======
   window    output     IF node    IF node    IF1      IF2      VBMI
   (ns)      2 GHz      2 GHz      DC         gate     gate
   ========  =========  =========  =========  =======  =======  =======
   0-10      101.9 mV   23.73 mV   -8.92 mV   546.6    550.6    445.5
   10-20     111.9 mV   23.67 mV   -9.22 mV   547.8    550.2    445.6
   20-30     113.0 mV   23.66 mV   -9.24 mV   549.0    550.0    445.7
   40-50     114.6 mV   23.65 mV   -9.26 mV   550.7    549.8    446.0
   90-100    116.8 mV   23.64 mV   -9.28 mV   552.9    549.7    446.4
   ========  =========  =========  =========  =======  =======  =======

   The gate and VBMI columns are in mV. VBM sat at 553.5 to 553.9 mV,
   VBM2 at 549.8 mV and VBA1 at 419.9 to 421.0 mV throughout.

   The tone at the IF node holds within 0.01 dB from 10 ns on, so the
   mixers do not drift. The output rises by 0.37 dB between the second
   window and the last one and is still rising, so the drift is IF1's gain.
   When the LO starts, the IF nodes' DC level falls by 9 mV within 1 ns.
   The 1.9 pF coupling capacitors carry about 8 mV of that step onto IF1's
   main gates, which then recover towards VBM through their 20 kohm rppd.
   Exponentials fitted to the 1 ns averages from 5 ns on give:

   ===============================  ======  =======  ==================================
   node                             step    tau      set by
   ===============================  ======  =======  ==================================
   IF1 main gates (VBM less gate)   8.0 mV  46 ns    20 kohm rppd, 1.9 pF MIM and gate
   IF1 auxiliary gates (VBA1 less)  4.5 mV  7 ns     20 kohm rppd, 0.22 pF MIM and gate
   IF2 main gates                   0.8 mV  22 ns    IF1's output level, 20 kohm, 1.9 pF
   IF1 output DC (M1IP)             1.0 mV  46 ns    IF1's current, following its gates
   VBMI                             1.6 mV  90 ns    the mixer bias line and its MIM
   output tone amplitude            -7 %    51 ns    IF1's main gates
   ===============================  ======  =======  ==================================

   Over a window from 4 to 24 ns the output's gain therefore rises about
   2.5 %, almost linearly. A plain 20 ns DFT of the same record from 4 to
   24 ns spreads that rise into the bins next to the tone, -49 dBc one bin
   (50 MHz) away and -55 dBc two bins away, which is where a two-tone run's
   IM3 products sit. Shorter coupling time constants are not the cure (a
   530 ohm gate resistor would cost IF1's tank 3 dB), so the runs read the
   drift out of the record instead.

Reading the products through the drift
   Every normal-mode two-tone run of the model bench (the mixer fits at 24,
   27 and 30 GHz and rxtone) now runs both tones 100 MHz apart, at two
   levels, from 4 to 24 ns, and festoon.drift reads its output. The record
   is fitted by least squares, on the simulator's own time points with
   trapezoid weights, as both tones riding on one complex gain
   1 + g1 L1(t) (L1 the first Legendre polynomial on the window, so the
   tones' phasors are their window means), constant lines on the IM3 bins
   and on the three free bins between and beside the tones, and a slowly
   moving differential level. The bin midway between the tones holds no
   product of the tones and the LO, because every tone, LO and product
   frequency of these plans is a multiple of 100 MHz. What the fit leaves
   there is the guard. In every run the guard must sit at least 20 dB
   under that run's weaker IM3 product (the lower level binds), or the
   bench refuses the products. No single-tone run is needed: the
   conversion gain and the port voltages come from the lower level's
   two-tone run. Every run writes NAME_spectrum.txt beside its record, the
   plain DFT and the fitted lines from 1.6 to 2.5 GHz.

   The fit went through four versions before it held on the transistor
   records:

   1. Each tone with its own third-order envelope, a Hann taper and four
      free bins a side. On a synthetic record the two envelopes together
      built the midway line, so the guard read anything. Fixed by one gain
      shared by both tones, which a line in one bin cannot imitate.
   2. The record resampled onto a uniform grid. A 25 GHz line at four
      times the tones came back as 0.1 V in the guard bin, from the
      interpolation error mixed down. Fixed by fitting the simulator's own
      points.
   3. A shared second-order gain with the taper, on the first tt records
      (24 GHz, -24 and -18 dBm a tone, levels of the runs then): guard
      -51 dBV against products of -79 dBV. Without the taper and with two
      free bins a side it gave margins of 20.6 dB at 24 GHz and 11.8 dB at
      27 GHz.
   4. A shared linear gain (the one kept): 21.5 dB at 24 GHz and 18.8 dB at
      27 GHz at -24 dBm, 29.8 and 33.2 dB at -18 dBm. The products of
      versions 3 and 4 and of eight other variants (tapers, free bins,
      exponential drift shapes) agreed within 0.6 dB while their guards
      spread over 20 dB, so what is left in the guard is the fit's own
      residue near the products, and it grows about 1 dB/dB with the level
      while the products grow 3 dB/dB.

   The levels were therefore raised from -24 and -18 dBm to -21 and
   -16 dBm a tone, expecting about 6 dB more margin at the lower level. It
   did not come: at tt the guard rose with the products, to 20.8 dB under
   them at 24 GHz and 18.6 dB at 27 GHz, and the slopes at 24 GHz rose to
   3.31 and 3.33. At slow_cold the one run made at -24 dBm (24 GHz) left
   13.5 dB. So whatever sits in the guard bin grows about 3 dB/dB, like a
   product, and is not the LO's drift, which grows 1 dB/dB. A likely source
   is the tones' own rectification moving the same bias nodes, which a
   lead-in with the LO alone would not settle either. Giving the fit more
   freedom (a second-order gain, or an exponential of 3 to 14 ns beside the
   linear term) raised the guard rather than lowering it, and a line of
   -80 dBV added to a record in the guard bin was read back within 1.5 dB
   by the joint fit, so the guard reading is not blind.
   Those records are the mixer_24 and mixer_27 runs of
   ``signoff sim signoff/festoon_rx.toml model --corner tt`` with the decks
   of commit 4f194f4 (run from the working tree just before it), stopped
   before its 30 GHz runs, and read with each version of the fit.

Figures at tt, read with the guard set aside
   The model bench's decks of commit afa52a4 (levels -21 and -16 dBm)
   were written by
   ``MODEL_WORKERS=0 signoff sim signoff/festoon_rx.toml model --corner tt --out build/signoff/model_tt``,
   run one ngspice a deck, three at a time, and read by
   ``python3 bench/model.py --reuse`` in that folder with signoff's
   variables set (extracted core). The bench refused the products at
   27 GHz, as it must with a guard of 18.6 dB. Read once more with the
   guard check replaced by a print, the same records gave:

   ========================  ==========  =========================================
   figure                    tt          note
   ========================  ==========  =========================================
   rx_iip3_dbm               +4.67 dBm   model, least at 29 GHz
   rxtone_iip3_dbm           +4.82 dBm   transistors, 28.50 and 28.60 GHz
   rxtone_error_db           0.19 dB     model +4.62 dBm with the same tones
   cg_error_db               0.32 dB     24, 27, 30 and 28.5 GHz
   rxtone guard margin       21.6 dB     passes
   mixer guard margin        18.2 dB     20.8, 18.6 and 18.2 dB at 24, 27, 30 GHz
   mixer slopes              3.19-3.37   rxtone 3.24 and 3.15, model 2.98 to 3.01
   ========================  ==========  =========================================

   The transistors' conversion gain at 28.5 GHz was 12.03 dB against the
   model's 12.30 dB. The a3 between fit points now comes from magnitude
   and phase, and the model's IIP3 at 28.5 GHz sits 0.19 dB under the
   transistors', so the interpolation holds there at tt.

Spectrum of rxtone at tt
   The output of rxtone's -21 dBm run from 1.6 to 2.5 GHz (the bench's
   rxtone_21_spectrum.txt) has the tones at -15.95 and -16.53 dBV. A plain
   20 ns DFT puts -60.4 dBV (-44 dBc) in the midway bin and -71.4 and
   -68.7 dBV on the IM3 bins, with skirts that fall to about -80 dBV
   300 MHz from the tones and -84 dBV at 2.5 GHz. Read through the drift,
   the products are -69.4 and -69.1 dBV and the midway bin -91.1 dBV. The
   lower product is 2 dB weaker than the plain bin, the upper one 0.4 dB
   stronger, which is the size of error the single-tone subtraction had
   to take out.

Run time
   The CPU time of each deck at tt, from ``/usr/bin/time``, on a machine
   shared with other simulations (load 10 to 13 on 8 cores):

   ==================================  ======  ========
   runs                                decks   CPU
   ==================================  ======  ========
   mixer two-tone, 24 ns, reltol 1e-4  6       5339 s
   rxtone, 24 ns, reltol 1e-4          2       1833 s
   IF chain in test mode               2       354 s
   image, 5 ns                         3       718 s
   model sweep (Verilog-A)             -       64 s
   ==================================  ======  ========

   That is 8246 s of transistor CPU at tt against 3306 s before (CI run on
   commit 10c328e), and it would be about 7300 s at the corners without
   rxtone's second level. A 24 ns normal-mode run at reltol 1e-4 costs 800
   to 980 s here, so eight two-tone runs a corner (two levels at three fit
   points, and rxtone's two) cannot come under the old figure. The fault's
   rerun of the model bench doubles it.

   The two 27 GHz decks were also run at reltol 1e-3 (the same decks with
   the option changed, same folder): 356 s of CPU each against 888 and
   908 s. The tones came out 0.18 dB lower, the products 0.2 to 0.6 dB
   lower, the slopes 3.37 and 3.20 against 3.37 and 3.26, and the guard
   margin 16.6 dB against 18.6 dB, so the looser tolerance moves IIP3 by
   about 0.3 dB at less than half the cost.

Levels
   At -24 and -18 dBm a tone the mixers' slopes were 2.85 to 3.05. The
   higher levels bought the mixer runs no guard margin (above) and moved
   their slopes up to 3.19 to 3.37, near the 3.4 at which the bench refuses
   a product. rxtone, whose guard clears 20 dB at -21 and -16 dBm at both of
   its corners (21.6 dB at tt, 21.0 dB at slow_cold) with slopes of 2.80 to
   3.24, runs at those levels.

What the bench does now
   With the guard missed at 27 and 30 GHz, a mixer fit read through the
   drift would leave rx_iip3_dbm and cg_error_db unprinted at tt, and its
   six runs at reltol 1e-4 cost 5339 s of CPU at tt against about 1300 s
   for the twelve shorter runs at reltol 1e-3 that it replaces, before the
   LO network's fault doubles the bench. So the mixer fit stays as it was
   (tones 100 MHz apart over 10 ns after 4 ns, -24 and -18 dBm, single-tone
   runs at the lower level taken out of the two-tone bins, reltol 1e-3),
   and it stays on the pending list. What changed around it:

   - rxtone runs at 28.50 and 28.60 GHz, between fit points, at tt and
     slow_cold, 100 MHz apart over 20 ns after 4 ns at -21 and -16 dBm,
     reltol 1e-4, read through festoon.drift with no single-tone run. It
     prints rxtone_guard_db and refuses its products when the guard is
     under 20 dB, which leaves rxtone_error_db unprinted and fails its row.
     The model's IIP3 is taken with the same tones and levels.
   - One tone at 28.5 GHz and -40 dBm, read over the last ns of 5 ns,
     gives the transistors' conversion gain between fit
     points at every corner, and cg_error_db covers 24, 27, 28.5 and 30 GHz.
   - The mixers' a3 is interpolated in magnitude and phase, and the sweep
     includes 28.5 GHz.
   - The LO network's fault is aimed at an own row that holds rx_iip3_dbm
     at fast_cold alone, the corner whose model bench has no rxtone runs,
     so its rerun of the model bench costs one corner, and the cheapest,
     rather than four. ``signoff run signoff/festoon_rx.toml --only
     faults`` on a clean clone of commit 23628df had caught the same fault
     at every corner (-4.97, -4.89, -5.60 and -5.01 dBm at tt, slow_hot,
     slow_cold and fast_cold). rx_iip3 itself is still judged
     at every corner in the clean run.

What was and was not run
   At slow_cold only rxtone's two decks were run before the merge (levels
   -21 and -16 dBm, written by the same ``MODEL_WORKERS=0 signoff sim``
   command with ``--corner slow_cold``, 918 and 931 s of CPU): guard 21.0 dB
   under the weaker product, slopes 2.88 and 2.80, IIP3 +3.31 dBm and
   conversion gain 12.15 dB at 28.5 GHz, read through festoon.drift. One
   mixer deck of the drift-read plan (24 GHz, -24 dBm) left a guard of
   13.5 dB there. A settled start from an LO-only lead-in was not tried for
   the mixer runs, and the tones' own rectification, which moves the same
   IF1 gates, would not be settled by it.

   The bench as committed ran whole at slow_cold (``MODEL_WORKERS=3
   signoff sim signoff/festoon_rx.toml model --corner slow_cold`` on commit
   55b501a, extracted core, 4916 s of transistor CPU): rx_iip3_dbm
   +3.17 dBm, cg_error_db 0.48 dB (at 28.5 GHz the transistors gave
   12.11 dB and the model 12.28 dB), mixer slopes 2.76 to 2.94, and rxtone
   +3.31 dBm against the model's +3.14 dBm with the same tones, so
   rxtone_error_db 0.17 dB, with its guard 21.04 dB under the weaker
   product and slopes 2.88 and 2.80. The same bench with the LO network's
   fault ran at fast_cold (above, -5.01 dBm). At tt (``MODEL_WORKERS=6
   signoff sim signoff/festoon_rx.toml model --corner tt`` on commit
   59bb861, 4562 s of transistor CPU) it gave rx_iip3_dbm +5.05 dBm,
   cg_error_db 0.38 dB (11.95 dB against the model's 12.10 dB at 28.5 GHz),
   mixer slopes 2.98 to 3.23, and rxtone +4.82 dBm against the model's
   +5.00 dBm, so rxtone_error_db 0.18 dB, with its guard 21.61 dB under
   the weaker product and slopes 3.24 and 3.15. It was not run whole at
   slow_hot.

   The output spectrum of the slow_cold run at -21 dBm a tone
   (rxtone_21_spectrum.txt of that run) has the tones at -15.8 and
   -16.7 dBV. The plain 20 ns bins hold -65.2 and -67.1 dBV on the IM3
   bins and -60.4 dBV midway between the tones, with the drift's skirts at
   -65.5 and -66.4 dBV one bin outside each tone. Read through the drift,
   the products are -64.5 and -66.0 dBV and the midway bin -87.1 dBV, so
   the products are within 1.1 dB of the plain bins while the midway bin
   falls by 27 dB.

Auxiliary bias over mismatch and supply
---------------------------------------

The auxiliaries of both IF stages run in subthreshold, where a few mV of
threshold move the current by about 10 %, one TRIM_AUX step. Each auxiliary
device, each auxiliary replica and each PMOS leg that feeds one was a single
instance, and IF2's auxiliaries sat at VDD while their replicas were diodes.
This section covers the unit version and IF2's own auxiliary bias, which was
built and measured in commits 5e3f3f2 to c5b4864 (merged in 4e18a0e), taken
out of the design again in commit a57d3f5 for CI time, and brought back,
leaner, in commits 6e2545f to cff645e. The subsections after the first
describe the unit version as first built; its bias generator has since been
thinned as the first subsection says.

The unit version back, and leaner
   The unit version was first taken out again for CI time (commit a57d3f5),
   which made the design weaker to fit the budget. It came back in commit
   6e2545f (a revert of a57d3f5 on the design of commit a02c409), with the
   pull-down fault now flipping all six auxiliary pull-downs, and the cost
   of a run fell instead (see "Cost of a run"). The bias generator was then
   thinned where units buy nothing. The kit's mismatch draws a threshold
   shift of 3.9 mV (N) and 2.2 mV (P) over sqrt(W L) with W the instance's
   whole width, plus a length draw of 2 nm and a width draw of 4 nm for
   each instance, unscaled. One instance of eight fingers therefore has the
   threshold spread of eight one-finger units, and only the unscaled length
   and width draws differ. A development deck (bench/length_draw.sp)
   measured what +2 nm of length does:

   ==================================  ========  =========  =========
   device, +2 nm of L                  tt        slow_cold  fast_cold
   ==================================  ========  =========  =========
   aux at L 0.13 um, drain 0.3 V       +4.16 %   +6.35 %    +3.78 %
   same, drain at VDD                  +3.05 %   +5.39 %    +2.71 %
   NMOS diode, L 2 um, 25 uA           +0.05 mV  +0.04 mV   +0.04 mV
   PMOS diode, L 1 um, 25 uA           -0.18 mV  -0.16 mV   -0.15 mV
   PMOS diode, L 0.5 um, 25 uA         -0.28 mV  -0.25 mV   -0.23 mV
   ==================================  ========  =========  =========

   At L 0.5 um and longer the length draw is a fraction of a mV against a
   threshold draw of a few mV, so the long-channel mirrors, legs, diodes and
   the master's cascode of the auxiliary path became one instance each, with
   the same total width and fingers (commit bd8d3ab, 416 to 299 MOS). At
   L 0.13 um one instance moves 5 to 6 % at slow_cold, so the replicas keep
   two to four instances a copied device rather than one a finger (commit
   cff645e, 299 to 259 MOS), since the replica's own threshold draw (about
   3.1 mV for VB2A1's 1.56 um^2) is far larger than 6 % over the root of
   four. The core keeps its 124 units, because they are drawn.

   ====================================  ========  =======  ====
   version                               commit    rx_bias  core
   ====================================  ========  =======  ====
   no units (the landed design)          a02c409   223      80
   unit version as first built           6e2545f   416      124
   long-channel groups as one instance   bd8d3ab   299      124
   replicas one instance a device, kept  cff645e   259      124
   ====================================  ========  =======  ====

   The three unit versions print the same auxiliary currents and shares to
   every printed digit over the supply at tt, slow_cold and fast_cold
   (``signoff sim signoff/dev_aux_bias.toml aux_bias --corner
   tt,slow_cold,fast_cold --schematic --samples 0 --at vdd=1.08,1.2,1.32``
   on each commit), which repeat the table under "Auxiliary currents over
   the supply" below. IF2's share holds within 0.4 % at tt, 0.9 % at
   slow_cold and 0.1 % at fast_cold from 1.08 to 1.32 V. Thirty mismatch
   samples at slow_cold (the same deck, ``--corner slow_cold --samples
   30``, every sample converged) give, as sigma over mean for the I path's
   P devices:

   =========  ======  ======  ======  ======  ======  ======  =========  =========
   version    IF1 1   IF1 2   IF1 3   IF2 1   IF2 2   IF2 3   IF1 share  IF2 share
   =========  ======  ======  ======  ======  ======  ======  =========  =========
   6e2545f    15.7 %  16.3 %  14.8 %  20.6 %  14.3 %  12.5 %  11.7 %     9.6 %
   bd8d3ab    14.3 %  14.2 %  15.4 %  19.4 %  14.7 %  12.5 %  10.6 %     9.3 %
   cff645e    10.5 %  16.5 %  15.3 %  17.9 %  14.4 %  13.2 %  8.3 %      10.2 %
   =========  ======  ======  ======  ======  ======  ======  =========  =========

   The core's draws are the same in every version for the same seed (the
   N-to-P ratio of IF2's third auxiliary agrees to 0.1 % in samples 1 to
   10), so the three rows differ in the bias lines alone, and they differ
   by no more than two 30-sample sigmas of the same circuit do (6e2545f and
   bd8d3ab have the same threshold spread by construction, yet VBA2's
   sigma reads 3.77 and 2.16 mV). The largest single moves are whole-line
   moves (6e2545f sample 24: VBA1 11 mV low, IF1's first auxiliary -46 %;
   cff645e sample 7: VB2A1 7.7 mV low, IF2's first auxiliary -40 %), which
   come from each line's replica against each device. Units cannot reduce
   that, and only replica area can. Two leaner versions were weighed and not
   built: IF2's three lines from one loop (lines 2 and 3 would then take
   their offsets from diodes as well matched as today's replicas, saving
   about 25 devices), and loops scaled by two (half the replica area, about
   1.4 times each line's spread).

   Power at tt is 18.443 mW on every unit version against 18.264 mW
   without units. The power bench at tt took 114 s of CPU on commit
   a02c409 and 151 s on commit cff645e (189 s on 6e2545f), with
   ``rusage all`` added to the deck, on a machine shared with other runs.

Unit instances
   Every auxiliary device is now split into units of whole 1 um fingers, so
   the kit's per-instance length draw (2 nm, not scaled by area) averages
   over the units as it does for the main devices. The threshold draw is
   scaled by area and does not change.

   ==================  ==================  ==================  ==================
   device              IF1                 IF2                 replica
   ==================  ==================  ==================  ==================
   first auxiliary     3 x 5 fingers       3 x 1 finger        6 x 2 x 1.04 um
   second auxiliary    3 x 4 fingers       3 x 3 fingers       6 x 3 x 0.98 um
   third auxiliary     2 x 4 fingers       3 x 7 fingers       12 x 3 x 1.01 um
   ==================  ==================  ==================  ==================

   The replica column is IF1's (VBA1 to VBA3), with the finger widths that
   the old parameters gave, so the densities stay 0.96, 0.34 and 0.11 uA/um.
   The PMOS legs that feed the replicas are 1 um units of the master's
   L 0.5 um (6, 3 and 2 units). In the layout each half holds the P units of
   the three auxiliaries interleaved (3 2 1 3 2 1 2 1 in IF1, for example),
   and the mirror places the N units in twin order. P and N are not
   interleaved with each other, for the reason given under the drawing
   slips below.

IF2's own auxiliary lines
   IF2's auxiliaries now take VB2A1 to VB2A3, three new core pins. Each line
   comes from a loop built like VBM2's: a replica of four IF2 auxiliary
   devices (twelve units of the same geometry) has its drain one PMOS diode
   below VDD, a 1:1 copy of its current is returned against reference legs
   from the auxiliary master, and the loop settles where the replica carries
   the reference current. The reference legs (8 x 1.09, 8 x 1.25 and
   8 x 1.01 um) were sized so that IF2's auxiliaries keep the currents that
   the chain's two-tone runs were tuned with at tt (6.2, 7.5 and 6.2 uA a
   device). The three loops draw about 230 uA. A first version ran one
   device's current in mirrors a quarter the size, and its five samples at
   slow_cold moved whole lines by 20 to 50 %, so the loops were scaled by
   four, with 5.6 pF on each line to keep the loop's unity gain where it was.
   Each line has its own pull-down on AUX_ON's inverse. The monitor mux still
   reaches VBA1 to VBA3 only, because MON_SEL has no free code. The modes
   bench now checks all six auxiliary lines against AUX_EN, and the startup
   bench waits for all six.

Auxiliary master on a cascode
   With IF2's replicas following the supply, the master itself was what
   still moved. Its NMOS legs had their drains at VPAUX, one PMOS diode
   below VDD, and at L 0.13 um their current rose 25 % from 1.08 to
   1.32 V (VBA1 rose 8 mV). The legs now sit under a 20 um cascode on VBC,
   which puts their drains near the main replica's drain (0.31 V against
   0.29 V at tt), so the master keeps the main replica's density. That cut
   the master's current by a quarter, so XPAUX went from 50 to 37 um, which
   brings IF1's first auxiliary back to 12.7 uA at tt (12.68 uA before).

Auxiliary currents over the supply
   Operating points in test mode on the schematic, each auxiliary device of
   the I path (P side) and the auxiliary share of each stage's current, read
   from the coils with AUX_EN 1 against 0. The runs were made with a
   development deck (an op of the if_iip3 harness with device probes, not
   kept) through ``signoff sim ... --schematic --samples 0 --at
   vdd=1.08,1.2,1.32``, before the change (working tree of commit fae5139)
   and after it (commit 1c82ab8, whose nominal currents the scaled loops of
   commit 9daf7c7 repeat within 0.1 %).

   ================  =====  ===========  ===========  ==========  ==========
   run               VDD    IF1 aux 1    IF2 aux 1    IF1 share   IF2 share
   ================  =====  ===========  ===========  ==========  ==========
   before, tt        1.08   11.19 uA     5.25 uA      1.375 %     0.673 %
   before, tt        1.20   12.68 uA     6.21 uA      1.512 %     0.804 %
   before, tt        1.32   14.12 uA     7.21 uA      1.642 %     0.941 %
   after, tt         1.08   11.79 uA     6.19 uA      1.449 %     0.803 %
   after, tt         1.20   12.68 uA     6.19 uA      1.513 %     0.801 %
   after, tt         1.32   13.47 uA     6.19 uA      1.567 %     0.800 %
   after, slow_cold  1.08   7.79 uA      5.13 uA      1.109 %     0.762 %
   after, slow_cold  1.32   9.14 uA      5.14 uA      1.222 %     0.755 %
   after, fast_cold  1.08   12.59 uA     6.32 uA      1.545 %     0.859 %
   after, fast_cold  1.32   14.30 uA     6.37 uA      1.661 %     0.859 %
   ================  =====  ===========  ===========  ==========  ==========

   IF2's share now holds within 1 % from 1.08 to 1.32 V at every corner,
   against 40 % before. IF1's share still moves 7 to 10 % over the supply,
   because IF1's auxiliary drains (the cascode's source) follow VDD through
   the cascode's own DIBL while VBA1 to VBA3 come from diodes.

Drawing the units
   Three slips were met while the units were drawn:

   - A one-finger unit (IF2's first auxiliary) has a gate bar of 0.26 um,
     which holds no riser column. Its riser was first put at the bar's
     centre, off the riser grid, and it touched the drop of IF2's VBM2
     resistor, which LVS showed as every IF2 main gate on VBM2. Such a bar
     now runs on in Metal1 to the nearest free column of the riser grid.
   - With the P and N units interleaved within each half, the gate lines
     of a pair can no longer share one track (P left, N right), so each
     became a pair on two tracks. Stacked as P N P N, each N lane had a P
     neighbour that its twin lacked, and core_balance's P/N share rose to
     0.00318 at tt and 0.00364 at fast_cold (``signoff run
     signoff/rx_core.toml`` on commit 5e3f3f2), against 0.0007 to 0.0011 in
     earlier runs. Stacked P outwards and N in mirror order it fell to
     0.00136 (``signoff sim signoff/rx_core.toml core_balance --corner
     tt,fast_cold`` on commit 2a13fc7). Lanes that span the whole block and
     a riser a unit put 57 to 77 fF on each auxiliary gate against 19 to
     30 fF before (capacitors summed from the merged extracted netlists),
     which takes about a tenth off the auxiliaries' swing behind their
     0.22 pF couplings. if_iip3 on that core gave +1.53 dBm at tt and
     -1.00 dBm at slow_hot (``signoff sim signoff/festoon_rx.toml if_iip3
     --corner tt`` and ``--corner slow_hot`` on commit 1c82ab8) against
     +3.98 and -0.71 dBm in the CI run on commit 10c328e. The units of P
     and N now sit in their own halves again, interleaved across the three
     auxiliaries of each side, which leaves 24 to 44 fF on the gates
     (commit 63c38b1).
   - The core's configuration names the merged netlist as its extracted
     one, and ``signoff extract`` then refuses to run while that file is
     missing, or copies it when it exists, so a clean clone could not build
     and the layout fault's rebuild failed in merge_fingers. The configuration
     names the file through a variable, and the layout makefile extracts
     with it blanked (``signoff extract -D units=``), which gives Magic's
     own netlist.

Auxiliary currents over mismatch
   The five mismatch samples at slow_cold of the first loop version, one
   operating point each in test mode on the schematic (the development deck
   above, ``signoff sim ... --corner slow_cold --schematic``, samples 1 to 5
   on the tree of commit 1c82ab8), in uA for the I path's P devices unless
   marked:

   ========  ======  ======  ======  ======  ======  ======  ======  =======  =======
   sample    IF1 1   IF1 2   IF1 3   IF2 1   IF2 2   IF2 3   IF2 3N  share 1  share 2
   ========  ======  ======  ======  ======  ======  ======  ======  =======  =======
   nominal   7.79    2.33    0.520   5.13    6.37    5.24    5.24    1.109 %  0.762 %
   1         7.45    2.03    0.565   5.35    5.53    3.97    4.21    1.08 %   0.754 %
   2         7.76    2.19    0.533   5.46    6.49    4.72    5.77    1.14 %   0.812 %
   3         8.42    2.72    0.497   4.38    6.12    6.28    5.87    1.24 %   0.816 %
   4         8.57    2.97    0.642   6.17    4.94    7.81    7.60    1.31 %   0.935 %
   5         8.59    2.18    0.553   4.73    6.32    5.45    6.28    1.23 %   0.802 %
   ========  ======  ======  ======  ======  ======  ======  ======  =======  =======

   The shares are read from the coils, AUX_EN 1 against 0. Most of what was
   left moved a whole line, not one device: in sample 4 IF2's third
   auxiliary is 45 to 50 % high in the I path's P and N devices and 38 % in
   the Q path's, and in sample 1 all three are 20 to 24 % low. That spread
   comes from the lines' own mirrors and replica, which is why the loops
   were scaled by four.

   With the scaled loops (commit 9daf7c7), 30 samples at slow_cold of the
   same deck (``--samples 30``) give a sigma of 16.6, 15.8 and 14.5 % on
   IF1's three auxiliaries and 21.0, 14.4 and 12.3 % on IF2's (I path, P
   side), 11.2 % on IF2's third N device and 8.6 % on the Q path's. The
   shares have a sigma of 12.7 % (IF1) and 10.0 % (IF2). Sample 18 did not
   converge in its operating point (gmin and source stepping failed, then a
   transient operating point ran for five minutes) and was stopped, so 29
   samples count. The old loops were not run over the same 30 seeds, and
   adding devices reshuffles the draws, so the two versions are not compared
   sample by sample. What is left is mostly each device against its
   replica in subthreshold, where 1 mV of threshold is about 3 % of current
   at -20 C. Units average the length draw but not the threshold draw,
   which only area can reduce.

Runs on the changed core
   Each run below is one ``signoff sim signoff/festoon_rx.toml BENCH
   --corner C`` (or ``signoff/rx_core.toml`` for the core's rows) on the
   extracted core, one ngspice thread, on a machine shared with other runs,
   so the wall times are two to three times a run alone. The bias generator
   of commit 9daf7c7 and the layout of commit 63c38b1 are meant unless a
   row says otherwise.

   ================================  ===========  ===============================  ============
   bench and corner                  commit       figure                           wall time
   ================================  ===========  ===============================  ============
   rx_core drc and lvs               63c38b1      0 errors, match                  2 min
   core_balance, tt                  63c38b1      share 0.00089                    2 min
   core_balance, tt, layout fault    63c38b1      share 0.01697 (caught)           2.5 min
   mgtr, tt                          9daf7c7      7.321 dB (on +4.76, off -2.56)   28 min
   if_iip3, slow_cold                5e3f3f2      -3.483 dBm                       27 min
   if_iip3, tt                       1c82ab8      +1.528 dBm (wiring slip)         25 min
   if_iip3, slow_hot                 1c82ab8      -1.001 dBm (wiring slip)         25 min
   startup, tt and slow_cold         9daf7c7      0.733 and 0.885 us               5 min
   modes, tt                         9daf7c7      0 errors in 16 steps, 0.13 mV    2.5 min
   power, tt                         1c82ab8      18.33 mW (first loop version)    3.5 min
   if_iip3, slow_cold at 1.32 V      9daf7c7      -1.932 dBm                       29 min
   power, tt                         9daf7c7      18.44 mW                         3.5 min
   mgtr, tt, pull-down fault         9daf7c7      5.25 dB (caught)                 27 min
   ================================  ===========  ===============================  ============

   The two-tone spectrum of the slow_cold run was read for the Q path
   (differential output, 20 ns rectangular window). At -40 dBm a tone the
   tones sit at -34.2 and -35.8 dBV and both IM3 bins at -110.8 and
   -110.3 dBV, no higher than the empty bins at 1.90 and 2.00 GHz
   (-110.1 and -113.2 dBV). The slow_cold figure is therefore set by a
   floor, not by the circuit, and its IM3 slopes (1.21 to 2.67) say the
   same. At -30 dBm the upper product stands 13 dB clear of the floor. In
   the mgtr run at tt every slope lies between 2.71 and 3.22.

   The run at ss, -20 C and 1.32 V (``--corner slow_cold --at vdd=1.32``)
   printed shares of 1.222 % (IF1) and 0.755 % (IF2), against 1.109 % and
   0.762 % at slow_cold's 1.08 V in the operating points above, and its
   IM3 slopes lie between 2.48 and 2.64.

The samples row
   The if_iip3_samples row holds the IF-chain IIP3 at slow_cold at each of
   five mismatch samples. A full if_iip3 run takes about 10 CPU minutes on
   the extracted core, so the row is carried by if_iip3_short, which is
   if_iip3 with the -30 dBm runs left out (the same tones, the same
   operating points and shares, the same referral through the passband).
   The -40 dBm level is kept because it sets if_iip3's figure at slow_cold
   (on the floor described above), so the short bench reads what if_iip3
   reads there. Five samples and the nominal run should cost about 30 CPU
   minutes. The post script was checked on the records of the slow_cold run
   above, where it gives the same -3.483 dBm.

Not run
   The machine was shared, and a two-tone run took 25 to 28 minutes of
   wall time, so the following were not run on the changed core: if_iip3
   at tt, slow_hot and fast_cold on the final layout, if_iip3 at ff with
   1.08 V, mgtr at ss with 1.32 V and at ff with 1.08 V, the samples row
   itself (if_iip3_short at slow_cold with five samples), testgain at
   slow_hot and slow_cold, rf at slow_hot, and core_balance and its layout
   fault at the corners other than tt. A step test of the new loops was not
   made either. Their start-up from both ramps settles without overshoot.

   The planted pull-down fault still flips only VBA1 to VBA3, which now
   bias IF1 alone, while IF2's own lines still follow AUX_EN. It moves the
   MGTR improvement from 7.32 to 5.25 dB at tt (auxiliaries on +3.50 dBm,
   off -1.75 dBm), so the row still fails under it, but by 0.75 dB only.

Blockers and compression
------------------------

How the sweep runs
   ``make linearity`` (bench/linearity.mk) runs three decks of
   bench/linearity/ through ``signoff sim signoff/dev_linearity.toml`` on the
   extracted core, one ngspice run a level and corner, two runs at once:
   tone.sp (one tone at 27.00 GHz, the -50 dBm run being the small-signal
   reference), blocker.sp (the -50 dBm tone beside a blocker at 27.20 GHz)
   and two_tone.sp (28.50 and 28.60 GHz at tt). bench/linearity/sweep.py
   reads every record into build/linearity/summary.txt and sweep.csv, and
   doc/blocker_curve.py draws doc/datasheet_blocker.png from the table. The
   configuration is a development one, so CI never runs it.

Settling with the LO on
   The first blocker run (tt, -10 dBm, 40 ns from the operating point
   without the LO, a scratch deck run by ``signoff sim`` on commit 651e464)
   gave a desired gain that rose from 11.42 to 11.68 dB between the 10 ns
   windows at 5 and at 30 ns, and the same run without a blocker rose from
   11.98 to 12.14 dB. The LO pulls the mixers' IF nodes to about -9 mV (-13 mV with the
   blocker), which steps IF1's gates through their 1.9 pF couplings, and the
   gates then creep back to VB_MAIN through 20 kohm (38 ns). Each sweep run
   therefore starts with a lead-in of itself (3 ns, or 6 ns for whole periods
   of both IF tones), takes the IF nodes' mean over its last ns, and seeds
   them with ``.ic`` for the real run, which starts with IF1's gates at
   VB_MAIN. The seeded reference at tt reads 12.44 dB, steady within 0.01 dB
   from 3 to 8 ns. Note that the rf and main benches read their gain 4 to
   5 ns after the LO starts without seeding (main: 12.05 dB at tt at
   -40 dBm), so the locked gain rows are read about 0.4 dB low at tt.

   IF2's gates see the same kind of step from IF1's output, whose mean falls
   by 1 to 2 mV with a large blocker. The sweep does not seed them, and in
   its blocker runs the desired gain still rises by 0.02 to 0.07 dB between
   its two spans. With 38 ns left to settle, the sweep's loss reads up to
   about 0.2 dB high, so its B1dB errs low. The CI bench seeds IF2's gates
   too (their operating point less the fall of IF1's output mean).

Reading a small tone beside a blocker
   At the output the blocker sits 37 dB above the desired tone. A plain DFT
   over windows of whole periods alternated by about 1 dB as the window
   moved by 2.5 ns, because the blocker's amplitude still ramped and a ramp
   leaks into the neighbouring bins. festoon/large_signal.py fits every line
   of the 200 MHz grid with a linear envelope over 10 ns, and averages eight
   such fits whose starts step across one beat period (5 ns), which cancels
   what is left of the leak. Each blocker run is read over 1.25 to 16.25 ns
   and 5 to 20 ns, each tone run over 4 to 6 ns and 6 to 8 ns, and a run
   whose two gains differ by more than 0.1 dB is refused. The 27 GHz source
   is resampled from a 2 ps record, which read its EMF up to 0.08 dB low
   depending on where the grid fell, so the gain is taken against the EMF
   that the source was set to, after checking the record within 2 %.

Results
   The sweep recorded here ran on the decks of commit 93e6716 with the core
   of commit 651e464 (extracted), by ``make linearity`` and, once its lanes
   had to be cut short for CPU time, by the same ``signoff sim`` commands
   with fewer levels: ``--corner slow_cold,fast_cold --at blocker=-9,-6``
   for the blocker sweep, ``--corner fast_cold --at level=-50,-6,-3,0`` and
   ``--corner slow_cold --at level=-3,0`` for the tone sweep. Every run
   passed the settled check but one (fast_cold, blocker at -6 dBm, whose
   gain moved 0.124 dB between its spans). Gains are those of the -50 dBm
   tone alone.

   ==========  ========  ===========  ===========  =========================
   corner      gain      P1dB         B1dB         levels run (dBm)
   ==========  ========  ===========  ===========  =========================
   tt          12.44 dB  -1.72 dBm    -6.54 dBm    tone -9 to 0, blocker -9 to -3
   slow_hot    11.60 dB  -2.59 dBm    -7.19 dBm    tone -9 to 0, blocker -9, -6
   slow_cold   12.83 dB  -2.86 dBm    -7.93 dBm    tone -3, 0, blocker -9, -6
   fast_cold   13.01 dB  -1.46 dBm    refused      tone -6 to 0, blocker -9, -6
   ==========  ========  ===========  ===========  =========================

   fast_cold has no B1dB, since its -6 dBm point was refused. Its -9 dBm
   point lost 0.61 dB, settled, so its B1dB lies above -9 dBm, and the
   refused run's two spans (1.05 and 1.18 dB) put it near -6.4 dBm, above
   slow_cold's. The worst B1dB is -7.93 dBm at slow_cold, so the guaranteed blocker level is
   -9 dBm, and the worst P1dB is -2.86 dBm at slow_cold, so the guaranteed
   compression level is -4 dBm. B1dB lies 4.6 to 5.1 dB under P1dB. A
   cubic stage would put it 3.0 dB under (a blocker costs a small tone
   twice the gain that a lone tone of the same level loses, so the same
   1 dB comes at half the power), and the extra 1.6 to 2.1 dB comes from
   IF1's drains leaving saturation and IF2's gates near cut-off, as the
   stage losses below show. The slow corners
   are the worst although their gain is lower, because their IF stages have
   less headroom at 1.08 V. The ngspice analysis time was 104 to 305 s a tone
   run and 291 to 656 s a blocker run (the -3 dBm blocker at tt being the
   slowest), 106.7 minutes over the 26 runs. The six ``signoff sim``
   commands took 2020, 1893, 750, 1598, 174 and 170 s of CPU (110 min in
   all, with signoff's own checks of the extracted netlist). The two lanes
   of ``make linearity`` were stopped after tt and slow_hot, and the
   whole-receiver two-tone sweep was not run (see below).

Where the desired tone loses its gain
   The stage reading of sweep.py (stage_losses, run by hand on the records
   above, since the summary prints it only once every corner has a B1dB)
   takes the desired tone at each node of the I path in a blocker run
   against the same node in the corner's reference run, with the node's
   swing. At slow_cold:

   ==============  ===============  ===============  ==================
   node            loss at -9 dBm   loss at -6 dBm   swing at -6 dBm
   ==============  ===============  ===============  ==================
   mixer IF node   0.23 dB          0.41 dB          -0.114 to 0.098 V
   IF1 output      0.59 dB          1.08 dB          0.785 to 1.287 V
   IF2 gate        0.55 dB          1.02 dB          0.375 to 0.815 V
   IF2 output      1.01 dB          1.61 dB          0.586 to 1.464 V
   IF output       0.81 dB          1.35 dB          -0.354 to 0.384 V
   ==============  ===============  ===============  ==================

   No single node sets B1dB. At B1dB the mixer costs about 0.3 dB, IF1 about
   0.5 dB and IF2 about 0.5 dB. IF1's main devices sit with their drains
   (the cascode's source) at 0.29 V at slow_cold, which fall to 0.21 V on
   the blocker's peaks while their gates rise to 0.73 V, so they leave
   saturation. IF2's gates swing from 0.375 to 0.815 V about their 0.63 V
   bias, near cut-off on the negative peaks. The plan put IF2's cut-off at
   about -13 dBm a tone for two tones, whose peaks equal those of one
   blocker at about -7 dBm, which is where the waveform puts it. IF2 is one
   of three shares, though. At tt the mixer's share is larger (0.72 dB of
   the 1.10 dB at -6 dBm) and at slow_hot IF1 and IF2 share it (0.73 and
   0.65 dB). The
   Q path's nodes are not recorded, and the output loses less than the I
   path's IF2 output, so the Q path loses less or turns less in phase.

The CI bench at every corner
   The blocker bench at the guaranteed levels (blocker -9 dBm, tone
   -4 dBm), extracted core, one run a corner:

   ==========  ============  ============  ===========================
   corner      desense       compression   run
   ==========  ============  ============  ===========================
   tt          0.536 dB      0.440 dB      signoff sim, commit fe1a225
   slow_hot    0.581 dB      0.677 dB      signoff sim, commit 55b501a
   slow_cold   0.768 dB      0.712 dB      signoff sim, commit fe1a225
   fast_cold   0.571 dB      0.349 dB      signoff sim, commit 55b501a
   ==========  ============  ============  ===========================

   Every run passed its settled check, and each took 705 to 784 s of CPU.

Attempt to raise B1dB by 3 dB
   No attempt was simulated in this change, because the sweep took the CPU
   time. The breakdown above says that a 3 dB rise in B1dB cannot come from
   one stage: with IF2 made perfectly linear, the mixer and IF1 alone would
   lose 1 dB at about -6.5 dBm at slow_cold, only 1.4 dB above today's
   B1dB. The next attempt is to raise VB_CAS at slow_cold, so that IF1's
   main drains keep their saturation margin on the blocker's peaks, and to
   move gain from IF1's load to IF2, so that IF2's gates swing less for the
   same output, with rf cg and irr, testgain and if_iip3 checked at slow_hot
   and slow_cold and mgtr and power at tt. It stays open.

Two-tone sweep of the whole receiver
   The two-tone sweep (28.50 and 28.60 GHz, -24, -17 and -10 dBm a tone at
   tt, guard bin at 2.05 GHz beside each product) is part of
   ``make linearity`` and its reading is in sweep.py, but its runs were
   stopped before the first one ended, to leave the CPU to B1dB and P1dB at
   every corner and to the CI bench. No IM3 slope or guard figure exists
   yet.

CI bench
   bench/blocker.sp runs three cases at each corner, each from its own
   lead-in: the -50 dBm tone alone, the same tone beside a blocker at the
   guaranteed B1dB, and the tone alone at the guaranteed P1dB. It seeds
   IF2's gates as well as the IF nodes. Its rows (blocker_desense and
   blocker_compression) hold each loss within 1 dB at every corner.
   ``signoff sim signoff/festoon_rx.toml blocker --corner tt,slow_cold -j 2``
   on commit fe1a225 (levels -9 and -4 dBm) gave a desired loss of 0.536 dB
   at tt and 0.768 dB at slow_cold, and a compression of 0.440 dB at tt and
   0.712 dB at slow_cold, against reference gains of 12.40 and 12.77 dB.
   The command took 1526 s of CPU for both corners, and an earlier run at tt
   alone (commit f28edbc with the compression level at -5 dBm, which gave
   0.536 and 0.351 dB) took 784 s (13.1 min), well over the aim of 8 min,
   because each case needs its own lead-in and the blocker case 15 ns of
   reading. Even with IF2's gates seeded, the desired gain at tt still rose
   by 0.055 dB between the two spans. slow_hot and fast_cold were not run.

Cost of a run
-------------

Every signal bench simulates the whole IP, and each MOS instance costs about
the same at every Newton iteration whether it carries the signal or sits at
DC. Before this change one rf run at tt (27 GHz, 4 ns, one thread) took
about 71 s of CPU in 4010 steps and 12,415 iterations, 56 s of it loading
devices and 10 s factoring with Sparse 1.3, ngspice's default here
(``rusage all`` in the baseline run below). Of the 479 MOS it loaded, the
core held 80, the bias generator 223 and the controller's standard cells
154.

CPU of one run of each bench at tt on commit a02c409, before any change
below (``/usr/bin/time signoff sim signoff/festoon_rx.toml BENCH --corner
tt``, user and system time of ngspice and the post script, on a machine
shared with other runs at a load of 8 to 20, so the figures are good to a
few tens of per cent):

======================================  =========  ==========================================
bench                                   CPU        ngspice's own count (last analysis)
======================================  =========  ==========================================
rf, six runs                            452 s      4010 steps, 12,415 iterations a run
if_iip3                                 1053 s     12,008 steps a two-tone run
mgtr                                    1036 s     12,008 steps a two-tone run
testgain                                254 s
blocker                                 619 s      4011 steps, 13,355 iterations (compression)
main                                    114 s      5010 steps, 15,335 iterations
power                                   128 s      5010 steps, 15,395 iterations
modes                                   66 s       7323 steps
startup                                 47 s       8012 steps
noise                                   19 s
stability                               13 s
model, mixer_27_both_24 and image_27    265 s      the two decks alone, one worker
======================================  =========  ==========================================

The rf figure is a run of the helper worktree of the same commit (the
baseline's own rf run had its mismatch samples stopped part-way). The
whole model bench was not run before the change.

KLU
   ``klu`` is on the ``.options`` line of every transient and AC deck, and
   in the options that the model bench and the model sweep write, but not
   in the noise bench, whose ``.noise`` KLU breaks. Every log of the runs
   below prints ``Using KLU`` for every analysis. The figures of rf,
   testgain, main, power, core_balance, stability, startup, modes and noise
   at tt and slow_cold, and the phasors of the model's mixer_27_both_24 and
   image_27 decks, are identical to the last printed digit. The blocker at
   slow_cold moved by 0.018 dB in all three figures, because its reference
   run took 4533 instead of 4535 steps where the step is set by truncation
   error. KLU's own saving is in the factor time: 10.4 to 5.2 s an rf run,
   10.3 to 3.9 s the blocker's compression run, 18.7 to 6.2 s a mixer deck.

The controller's logic view
   flow/logic_view.py turns the synthesised gate netlist (31 cells of
   build/rx_ctrl.v) into 35 XSPICE gates, each cell's function and delays
   from the kit's typical Liberty, with adc_bridge inputs at vdd/2 and
   dac_bridge outputs at 0 and the corner's vdd, their edges the cells' own
   transitions at 20 fF. It stops on any cell it cannot map. Two slips were
   met:

   - Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole
     circuit, and a short power deck then took 45 % more iterations, more
     than the transistor view (38.5 s against 34.7 s). The generated file
     sets ``xtrtol=7``, which signoff keeps.
   - Ideal bridge outputs hold the switch gates they drive at AC ground,
     which the cells' channels do not. rf's S11 at 27 GHz at slow_cold moved
     by 0.127 dB and if_iip3's -40 dBm figure by 0.196 dB. Each output now
     leaves through the driving cell's resistance at the rail (1.3 to
     3.1 kohm, from the Liberty's switching resistance scaled by a DC run of
     inv_1: 971 ohm low, 1715 ohm high). These resistors belong to the
     controller's behavioural view, not to the IP's analog blocks.

   With the final view, against the baseline of commit a02c409: rf at tt
   and slow_cold within 0.008 dB (irr), testgain identical, if_iip3 at tt
   within 0.001 dB. The blocker bench moved by +0.022 dB at tt, because its
   short read of the -50 dBm reference gain just after the LO starts feels
   the controller's output impedance (+0.011, -0.041 and +0.022 dB over the
   three views tried), so the blocker bench and the linearity sweep's tone
   and blocker decks keep the transistor view, with main, power, modes and
   startup. A deck loads 328 MOS with the logic view against 482 (before
   the unit version's additions). Under equal load a short power deck took
   23.7 s against 34.7 s with the transistors, the same power. The
   comparison (flow/compare_views.py, in ``tests/test_compare_views.py``)
   runs both views in one DC sweep over all 256 input codes at tt and finds
   the 20 outputs equal and at a rail in every code. A netlist with a nand2
   where the nor2 that drives MON_EN7 belongs makes it fail on MON_EN7
   alone.

Options set in the control block
   ``reset`` drops options that a control block sets with ``option``. A
   test deck took 2008 steps, 2155 after ``option method=gear
   reltol=1e-5`` and 2008 again after ``reset``. The startup bench set gear
   and reltol 1e-4 that way and reset before its 100 ns ramp, so that run
   was solved with the trapezoidal rule at reltol 1e-3. Both startup and
   modes now set their options on the ``.options`` line. The settle time
   moved by 0.0002 us.

Time steps
   Each step was checked against a run at half of it (the deck that signoff
   generated, with only its ``tran`` lines changed):

   ===============================  ===============  ==============================================
   deck, corner                     step, half       largest move
   ===============================  ===============  ==============================================
   rf, tt                           1 ps, 0.5 ps     cg at 30 GHz +0.042 dB, irr +0.30 dB
   rf, slow_cold                    1 ps, 0.5 ps     cg at 30 GHz +0.060 dB
   rf, tt                           0.5 ps, 0.25 ps  cg +0.008 dB
   main, tt                         1 ps, 0.5 ps     +0.006 dB
   testgain, normal part, tt        1 ps, 0.5 ps     +0.005 dB
   testgain, test part, tt          5 ps, 2.5 ps     0.009 dB
   blocker, tt                      2 ps, 1 ps       reference gain +0.119 dB, losses 0.025 dB
   blocker, slow_cold               2 ps, 1 ps       desired_loss -0.126 dB, compression -0.118 dB
   power, tt and slow_cold          2 ps, 1 ps       0.008 % of power
   model mixer deck, tt             2 ps, 1 ps       output tones +0.15 dB
   model mixer deck, slow_cold      2 ps, 1 ps       output tones +0.19 dB, IM3 bin 0.43 dB
   model mixer deck, tt             1 ps, 0.5 ps     output tones +0.023 dB
   model iftone, tt                 2 ps, 1 ps       IIP3 amplitude 0.12 dB
   model iftone, tt                 5 ps, 2 ps       IIP3 amplitude 0.41 dB
   ===============================  ===============  ==============================================

   main, testgain and power pass, and power now steps at 2 ps (87 s of CPU
   at tt against 113 s at 1 ps with KLU). rf at 1 ps, the blocker at 2 ps
   and the model's mixer and iftone decks at 2 ps do not pass. The finer
   step costs 1.5 to 2 times the run (rf 908 s against 555 s at tt, the
   blocker 925 s against 618 s, a mixer deck 261 s against 134 s), and would
   take the sign-off run past CI's time with the unit version in, so the
   steps stay as they were and the shortfall is on the pending list. S11
   moves by up to 1.7 dB between 1 and 0.5 ps and by 0.31 dB between 0.5
   and 0.25 ps at 30 GHz. That is 0.35 % of the incident wave in a -20 dB
   reflection, so a tolerance in dB does not suit S11. The blocker's figures
   read lower at 1 ps, so the 2 ps runs overstate the losses.

CPU after the changes
   ngspice's own counts of the last analysis of each deck at tt in the CI
   run of commit eb4f477 (``bash .ci/run`` in a clean clone, where signoff
   ran up to 17 decks at once on the 8 cores), against the baseline runs of
   commit a02c409 above (a load of 8 to 20). Both loads inflate CPU time,
   so the load and factor times and the steps are the firmer comparison:

   ======================  ======================  ======================  ==============
   deck, last analysis     before                  after                   MOS change
   ======================  ======================  ======================  ==============
   rf, one 4 ns run        72.2 s, load 55.6 s,    54.1 s, load 46.4 s,    +80, -154
                           factor 10.4 s           factor 2.6 s
   main, 5 ns              167 s, factor 24.5 s    232 s, factor 10.6 s    +80
   power                   5010 steps at 1 ps      2884 steps at 2 ps      +80
   startup                 40.4 s, 8012 steps      101 s, 8093 steps       +36
   ======================  ======================  ======================  ==============

   The unit version adds 80 MOS to every deck that holds the core (44 in
   the core, 36 in the bias generator), and the logic view takes the
   controller's 154 out of rf's. rf's factor time fell by three quarters
   with KLU. main and startup keep the transistors and
   gained the unit version's devices, and the CI load took their runs above
   the baseline's. The model bench's transistor runs took 3240 s of CPU at
   tt (two rxtone decks of 1088 and 1084 s, twelve mixer decks of 165 to
   285 s, two iftone decks, three image decks and one between, 196 to
   271 s each) and 3550 s at slow_cold in the ``signoff sim`` run on commit
   649830d, against 4562 s and 4916 s in the last landing's records.

CI's time
   ``bash .ci/run`` in a clean clone of commit eb4f477, with an empty HOME
   and nothing else running, built everything, passed 387 tests in 75 s,
   and gave SIGNOFF PASS for the core's configuration after about 5 min.
   The whole run took 5375 s (90 min). The receiver's configuration ended
   in SIGNOFF FAIL: the model bench at fast_cold refused its mixer fit,
   because on the unit version the receiver's IM3 at 24 GHz rises
   3.42 dB/dB between -24 and -18 dBm a tone, outside the bench's own
   3 +/- 0.4, so rx_iip3, rx_iip3_fast_cold and model_agreement had no
   figure there, and the LO network's fault, aimed at rx_iip3_fast_cold,
   could not be judged. Every other row was met. These rows are on the
   pending list until the mixer fit is read from a settled start. Over its run signoff started rf's 24 decks eight
   at once (about 6 min of wall time a deck), then the IF-chain, test-gain
   and model benches together, the model bench at three corners with four
   workers each, so that the machine carried about 17 decks on 8 cores for
   most of an hour. The aim is 60 minutes, and the unit version stays in
   however long the run takes. The next lever is the model bench's mixer
   fit, whose single-tone decks (two a frequency and corner, and the fault's
   rerun at fast_cold) a settled two-tone run would not need, and after it
   the rf bench's 24 decks.

   The same run in a clean clone of commit 30fecb8, which changes only the
   datasheet's text, took 3691 s (62 min), with the same verdicts: the
   core's SIGNOFF PASS and the receiver's SIGNOFF OPEN on the pending rows
   above, 387 tests passed. Its circuits and benches are those of eb4f477.
   Why it ran 28 min shorter was not traced.

Reading a 27 GHz record
   festoon/phasor.py resamples a record by linear interpolation. Where
   ngspice's points are not uniform a 27 GHz reading comes out low: the
   model mixer deck's EMF reads -28.006 dBV at 1 ps and -28.063 dBV at
   2 ps against an exact -27.98 dBV. The model's port and EMF readings at
   RF carry that loss, and their ratios mostly cancel it. rf's runs step
   uniformly at 1 ps (4010 points in 4 ns, none rejected). Its EMF reading
   was not compared with the exact EMF here.

IF-chain two-tone levels and their floor
----------------------------------------

if_iip3 took the lowest IIP3 over its two levels with no check, and the
-40 dBm level sat on the record's floor. In the baseline run at tt (commit
a02c409, the I path) the products at -40 dBm were -124.3 and -122.0 dBV
and the strongest empty bin (2.00 GHz, midway between the tones) -120.6 dBV,
so the figure there was a guess. A level now counts only where both
products stand at least 10 dB above the strongest of the record's empty
bins (1.80, 1.90, 2.00, 2.10 and 2.20 GHz, which no product of the tones
reaches) and each product's slope to another such level lies within
3 +/- 0.5. A path or an auxiliary setting with no such level fails the run
and prints why (festoon/iip3.py, bench/if_iip3_post.py, bench/mgtr_post.py).

The floor was then traced, on development decks of the I path at tt, one
two-tone run each (``signoff sim`` of scratch decks on commit a02c409):

- It is no numerical floor. A 1 ps step, and reltol 1e-5, left every
  empty bin within 1 dB of the 2 ps, 1e-4 run.
- It settles. In one 104 ns run at -30 dBm every empty bin fell about
  1.85 dB every 10 ns (a time constant near 47 ns), from -104.3 dBV at
  2.00 GHz in the 4 to 24 ns window to -118.6 dBV in the 84 to 104 ns one,
  while the products held within 0.4 dB.
- The coupled main gates carry it. A sine switched on through IF1's and
  IF2's coupling networks (1.9 pF, 20 kohm, 38 ns) leaves a DC offset of
  about A / (w tau) on each gate: -42 and +29 uV on IF1's gates and -100
  and -111 uV on IF2's at -30 dBm, over the first 20 ns, decaying through
  the whole record. Seeding only the IF nodes and IF2's gates from a
  lead-in, as the blocker bench does, moved the floor by 1 dB. Seeding IF1's
  and IF2's main gates at their operating point less the offset that a
  20 ns lead-in of the same tones measured took the 2.00 GHz bin from
  -104.3 to -115.0 dBV.
- What was left at 2.00 GHz came from the reader. festoon/phasor.py
  resampled the record onto a grid slightly off the simulator's 2 ps points,
  which moves the interpolation error slowly through the window and leaves
  sidebands one bin from each tone, about 90 dB under it, on 1.90, 2.00 and
  2.10 GHz. The tester's own EMF, two pure sines, read -126.0 dBV at
  2.00 GHz that way against tones of -35.0 dBV, and -197 dBV when the
  integral is taken by the trapezoid rule on the simulator's own points.
  Two-tone runs are now read that way (phasors_on_points).
- A cosine start of the tones (a step at t = 0) raised the 2.00 GHz bin by
  13 dB at -34 dBm. Settling 20 ns longer instead (the 24 to 44 ns window
  of the 104 ns run) reached -107.7 dBV, against -115.0 dBV seeded, at
  about the same cost. Neither was kept.

if_iip3 and mgtr now run at -34 and -30 dBm a tone, where the slopes lie
between 2.55 and 3.12 at the four corners and the samples (at tt, -30 to
-26 dBm gave 2.80 and 3.55, and -26 to -22 dBm 4.4, as IF2 nears
cut-off). Each path (or auxiliary setting) first runs a 21 ns lead-in at
-30 dBm, whose mean gate offsets over whole periods of both tones seed the
four coupled main gates, scaled with the tones' amplitude for -34 dBm. The
lead-in adds about 40 % to the two-tone runs. On the changed design
(commit 773d9c1 for the decks, records read with commit 9cc00ca's
reader):

=================  ========  ==============  ===============  =============
run                level     margin          slopes           IIP3, plain
=================  ========  ==============  ===============  =============
if_iip3 tt, I      -34 dBm   16.6 dB         3.02, 2.80       +5.52 dBm
if_iip3 tt, I      -30 dBm   17.7 dB                          +5.49 dBm
mgtr tt, aux on    -34 dBm   16.7 dB         3.02, 2.80       +5.52 dBm
if_iip3 slow_cold  -34 dBm   30.1 dB         2.69, 2.69       -2.10 dBm
if_iip3 slow_cold  -30 dBm   32.4 dB                          -1.49 dBm
=================  ========  ==============  ===============  =============

In the CI run of commit eb4f477 every level of if_iip3 at the four corners
and of mgtr at tt counted, with margins of 12.5 to 32.4 dB (the least the Q
path's -34 dBm products at tt) and slopes of 2.62 to 3.12.

The IF-chain IIP3 over mismatch and at crossed supplies
   The own row if_iip3_samples holds the IF-chain IIP3 at each of five
   mismatch samples at slow_cold, on the full if_iip3 bench (``signoff sim
   signoff/festoon_rx.toml if_iip3 --corner slow_cold --samples 5`` on
   commit 649830d, 6931 s of CPU for the six runs on a machine shared with
   other runs):

   =========  ==========  ============  ============  ===========  ===========  =========  =========
   run        iip3_dbm    I margin      Q margin      I slope      Q slope      IF1 share  IF2 share
   =========  ==========  ============  ============  ===========  ===========  =========  =========
   nominal    -2.833      30.1 dB       21.5 dB       2.69         2.62         1.109 %    0.762 %
   sample 1   -1.997      28.4 dB       20.1 dB       2.71         2.59         1.208 %    0.970 %
   sample 2   -2.943      30.6 dB       21.1 dB       2.70         2.65         1.136 %    0.631 %
   sample 3   -2.209      28.4 dB       20.3 dB       2.63         2.55         1.181 %    0.896 %
   sample 4   -2.458      28.7 dB       20.6 dB       2.69         2.59         1.341 %    0.860 %
   sample 5   -2.823      29.3 dB       21.4 dB       2.66         2.63         1.053 %    0.943 %
   =========  ==========  ============  ============  ===========  ===========  =========  =========

   The margins are each path's weaker -34 dBm product over the record's
   strongest empty bin, and the slopes those of the I path's lower IM3
   product and the Q path's upper one between -34 and -30 dBm (the other
   product of each path lies within 0.1 of it). Every level of every
   sample counted. The worst sample is 3.06 dB over the row. The Q path's
   upper product grows at 2.55 to 2.65 dB a dB at slow_cold, close to the
   gate's lower edge.

   At the crossed supplies (``signoff sim signoff/dev_crossings.toml
   if_iip3 --corner ss_high_cold,ff_low_hot`` and the same for mgtr, on
   commit 649830d):

   - ff MOS at 1.08 V and 85 C: if_iip3 and mgtr count both levels (I path
     margins 19.8 and 23.8 dB, slopes 3.26 and 3.08). The I path's IIP3 is
     +3.37 and +3.21 dBm at -34 and -30 dBm, and mgtr's auxiliaries-on
     figure +3.21 dBm.
   - ss MOS at 1.32 V and -20 C: both benches refuse every level. The I
     path's products stand 25.9 and 27.3 dB above the empty bins, but both
     grow at 2.49 dB a dB between -34 and -30 dBm, under the gate's 2.5.
     The plain readings are +0.56 and +1.58 dBm, far above the -6 dBm of
     the row, but with a slope that far from 3 the chain is not a cubic
     there, and the gate does not take an intercept from it. This case
     stays on the pending list.
