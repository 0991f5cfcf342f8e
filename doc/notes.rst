Design notes
============

Short notes on each design failure met so far, with its cause and fix, and
the run times of the benches. Figures name the run that made them.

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
   that the replica density (10 uA/um at 0.55 V) is the devices' density.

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

Controller netlist
------------------

Yosys check
   ``check -assert`` failed because the kit cells had no known pins. The
   Liberty is now read with ``read_liberty -lib`` before the RTL.

Netlist converter
   The Verilog-to-SPICE converter accepted a connection list with a missing
   comma. The connection check was tightened and a test case added.

Integration
-----------

Sideband of the IF hybrid
   The first whole-IP run gave -11 dB of conversion gain at every corner.
   With the low-side LO, Q leads I by about 90 degrees at the IF for the
   desired tone, while the hybrid adds its QP input lagging its IP input, so
   the desired tone landed in the hybrid's null and the image came through
   (the image run gave +10.4 dB). The Q path now drives the hybrid's IP port
   and the I path its QP port, which gave 10.2 dB in the main bench at tt.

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
   of the I path in test mode at tt (whole IP, 24 ns) was compared across
   settings, with IM3 of the lower and upper product and the IIP3 it gives:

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
