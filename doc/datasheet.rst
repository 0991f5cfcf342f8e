festoon-rx datasheet
====================

festoon-rx is the receive front end of one element of a 24 to 30 GHz
phased-array backhaul chip, on IHP SG13G2 with sg13_lv MOS at 1.2 V. It is a
mixer-first I/Q receiver with a 2 GHz IF. A coupled-line coupler splits the RF
input in quadrature, two single-balanced passive NMOS mixers convert it down,
two IF stages amplify each path, and a lumped IF quadrature hybrid combines
I and Q into a 100 ohm differential load. The hybrid adds the desired sideband
and cancels the image.

No amplifier sits ahead of the mixers, so in-band linearity is set by the
switches and the IF chain. The IF stages use multi-gated transistor (MGTR)
gm3 cancellation: each main device has three auxiliary devices of different
sizes on lower gate biases, and their gm3 flattens the stage's own. The LO is
low-side. For a desired tone at f_RF the LO runs at f_RF - 2 GHz (22 to
28 GHz) and the image lies at f_RF - 4 GHz (20 to 26 GHz).

Block diagram
-------------

::

                     +-- I mixer -- IF1 (tuned cascode MGTR) -- IF2 (MGTR gm) --+
   RF_IN -- coupler -+                                                          +-- IF hybrid -- IF_P/IF_N
                     +-- Q mixer -- IF1 (tuned cascode MGTR) -- IF2 (MGTR gm) --+
                            ^ LO_P/LO_N through the LO network and gate-bias tees
      TEST_P/TEST_N -- injection switches into the I or Q IF node
      IREF -- bias generator (main, aux 1 to 3, cascode, mixer I/Q) -- monitor mux -- MON
      RST_N TEST_EN PATH_SEL AUX_EN MON_SEL -- controller (kit standard cells)

The core (both mixers and the IF1 and IF2 stages of I and Q) is drawn, with
Q mirrored from I about the centre line. The coupler, the IF hybrid and every
inductor are lumped models with a stated Q, standing in for EM structures
that sit beside the core. The LO network, the bias generator, the test path
and the controller are schematics. The picture below is the drawn core, as
`make plot` renders it from the GDS.

.. image:: rx_core.png
   :width: 100%

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 28 10 62

   * - Pin
     - Direction
     - Function
   * - RF_IN
     - in
     - 24 to 30 GHz from a 50 ohm source
   * - LO_P, LO_N
     - in
     - differential sine, 2 dBm each side into 50 ohm, 22 to 28 GHz
   * - IF_P, IF_N
     - out
     - 2 GHz into a 100 ohm differential load, no DC
   * - TEST_P, TEST_N
     - in
     - tester tone from a 100 ohm differential source at 0 V common mode
   * - MON
     - out
     - the bias line that MON_SEL selects, into 1 Mohm and 10 pF
   * - IREF
     - in
     - 50 uA reference current, constant over temperature
   * - RST_N
     - in
     - low forces normal mode with the test switches and the monitor open and
       the auxiliaries on
   * - TEST_EN
     - in
     - test mode
   * - PATH_SEL1, PATH_SEL0
     - in
     - in test mode, 00 or 11 both IF chains, 01 I only, 10 Q only
   * - AUX_EN
     - in
     - 1 biases the auxiliary gates, 0 holds them at VSS
   * - MON_SEL2 to MON_SEL0
     - in
     - 0 monitor open, then 1 VB_MAIN, 2 VB_AUX1, 3 VB_AUX2, 4 VB_AUX3,
       5 VB_CAS, 6 VB_MIXI, 7 VB_MIXQ
   * - TRIM_MAIN2 to 0, TRIM_AUX2 to 0, TRIM_MIXI2 to 0, TRIM_MIXQ2 to 0
     - in
     - static trims, default code 100
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

The digital pins take static CMOS levels between VSS and VDD. The controller
is combinational and needs no clock.

Modes
-----

.. list-table::
   :header-rows: 1

   * - RST_N
     - TEST_EN
     - Mixers
     - I test switch
     - Q test switch
     - Monitor
     - Auxiliaries
   * - 0
     - x
     - on
     - open
     - open
     - open
     - on
   * - 1
     - 0
     - on
     - open
     - open
     - MON_SEL
     - AUX_EN
   * - 1
     - 1
     - off
     - closed unless PATH_SEL = 10
     - closed unless PATH_SEL = 01
     - MON_SEL
     - AUX_EN

In normal mode the receiver converts RF_IN to IF_P/IF_N. Test mode serves a
production tester that has no mm-wave source. It turns both mixers off by
pulling their gate-bias lines to VSS and injects the tester's tone into the
IF node of the selected path, so the IF chain can be measured on its own.

Test mode needs the LO off: the LO source stays connected at zero amplitude.
With the LO driven, an off mixer still conducts at the LO peaks.

Operating conditions
--------------------

Every figure is taken at the default trim code 100 (before trim), with
IREF at 50 uA, the LO at 2 dBm each side and the loads of the pin table. The
sign-off run takes each row at the corners below. The image rejection row and
a second conversion gain row also take five fixed-seed mismatch samples at
each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors
     - VDD
     - Temperature
   * - tt
     - tt
     - typical
     - 1.2 V
     - 27 C
   * - slow_hot
     - ss
     - wcs
     - 1.08 V
     - 85 C
   * - slow_cold
     - ss
     - wcs
     - 1.08 V
     - -20 C
   * - fast_cold
     - ff
     - bcs
     - 1.32 V
     - -20 C

The trims step the bias generator. TRIM_MAIN steps the main current,
TRIM_AUX steps the three auxiliary currents together, and TRIM_MIXI and
TRIM_MIXQ each step one mixer's gate bias. Their design steps are 6 % and
15 % of the current and 20 mV of the bias a code. No sign-off bench walks
the codes, so these steps are design values, not results.

MON connects the selected bias line to the pin through a transmission gate
with no buffer, so it reads the line as the pin's 1 Mohm loads it. The
monitor row of the results table compares MON with the line under that load.
The load itself pulls VB_CAS, VB_MIXI and VB_MIXQ, which come from high
impedances (VB_CAS from its rppd, each mixer line from 4 uA into its diode
and trim string), by more than those 2 mV, so their readings are not the
lines' values with the monitor open. MON_SEL must be held at 0 while
receiving, because a selected mixer line moves that path's gain and the
image rejection. The pull was read from operating points of the whole IP
(extracted core) at tt over MON_SEL 0 to 7, each line selected against
open, on commit f713b18, outside the sign-off run. Other corners were not
run.

Results
-------

Conversion gain is 10 log(P_out/P_avail), with P_out the IF power in the
100 ohm load and P_avail the available power of the RF source, at -40 dBm.
The rf bench reads it at 24, 27 and 30 GHz, and the whole-IP row at 27 GHz.
The IF-chain IIP3 is taken in test mode on each path from two tones at 1.95
and 2.05 GHz, at -34 and -30 dBm a tone. The figure is the lowest over both
paths, both levels and both IM3 products, where each product is also
referred through the chain's gain at its own frequency so that a narrow IF
passband cannot flatter it. A level counts only where both products stand
at least 10 dB above the record's empty bins and their slope between the
levels lies within 3 +/- 0.5, and a run where no level counts fails. Each
path's runs start with the coupled gates of IF1 and IF2 seeded from a
lead-in of the same tones, so that the coupling networks do not settle
through the record. The MGTR improvement is the I path's IIP3 with
AUX_EN at 1 less its IIP3 with AUX_EN at 0. The test-mode gain is the
differential IF output voltage over the tester's open-circuit differential
voltage with one path selected, and the in-circuit IF gain is the
differential IF output voltage over that path's differential IF node
voltage, solved from the desired and image runs at 27 GHz in normal mode.

The receiver's in-band IIP3 comes from the Verilog-A receiver model, which
the model bench fits at each corner from transistor runs of that corner: the
IF chains' gain and a3 in test mode, and the mixers' ratio, port impedances
and shared a3 from two-tone runs of the whole receiver at 24, 27 and 30 GHz
(tones 100 MHz apart, -24 and -18 dBm a tone). The model then sweeps 24 to
30 GHz in 1 GHz steps with tones 50 MHz apart. Its conversion gain is held
within 1 dB of the transistors' at 24, 27, 28.5 and 30 GHz. At tt and
slow_cold a whole-receiver transistor run at 28.50 and 28.60 GHz (rxtone),
between the fit points, holds the model's IIP3 within 1 dB. With the LO on,
the receiver's gain drifts for tens of nanoseconds after start-up while IF1's
coupling networks settle, and the drift's skirts fall on the IM3 bins. The
mixer fit therefore repeats each run with each tone alone and takes those
bins out before IM3 is read. rxtone instead fits the drift out of its record,
with the tones 100 MHz apart over 20 ns, and refuses its products unless the
bin midway between the tones sits at least 20 dB under the weaker one.

Each row names its view. "extracted core" means the drawn core was simulated
from its layout (capacitance extracted), with the coils, coupler, LO network,
hybrid, bias generator, test path and controller as schematics around it.
"schematic" means the bench holds no core, as in the bias generator's
start-up. "model" means the Verilog-A receiver model. Stretch rows are
printed and gate nothing.

The noise figure is an estimate, because ngspice has no periodic noise
analysis. It is the ``.noise`` figure of the IF chain in test mode, with the
tester's source resistors and the injection switch standing in for the source
and the mixer's on-resistance, plus 10 log(pi^2/8) for the noise that a
50 % duty switching mixer folds down from the odd LO harmonics, plus the
coupler's loss from an AC run into 50 ohm.

A row that the run could not measure reads "not measured", and a row under
its limit reads "missed". The parts that are not built yet and the figures
still outside their budgets are listed under the table from the project's
pending list.

.. include:: datasheet_results.rst

The table comes from the last whole sign-off run that was recorded. Rows
added after it have their figures in the text instead, each with its run:
the model against rxtone between fit points (0.17 dB at slow_cold, rxtone
+3.31 dBm against the model's +3.14 dBm, guard 21.0 dB, and 0.18 dB at tt,
+4.82 dBm against +5.00 dBm, guard 21.6 dB) and the model's gain error with
28.5 GHz among its points (0.48 dB at slow_cold, 0.38 dB at tt), from
``signoff sim signoff/festoon_rx.toml model`` at slow_cold on commit 55b501a
and at tt on commit 59bb861, and the blocker rows in "Blockers and compression" below. The rf
bench now reads the last ns of 4 ns rather than of 5 ns, which moved its
figures at tt by 0.03 dB or less.

The table and the curves predate the auxiliary unit version, IF2's own
auxiliary lines, the controller's logic view and the IF-chain runs at -34
and -30 dBm from seeded gates. On that design the CI run of commit eb4f477
gave a least conversion gain of 10.60 dB (slow_hot), 10.26 dB over the
mismatch samples, an image rejection of 24.02 dB (slow_hot, sample 4), an
IF-chain IIP3 of -2.83 dBm at slow_cold and +4.45 dBm at tt, an MGTR
improvement of 7.95 dB, test-mode gain within 0.96 dB of the in-circuit
gain, 18.44 mW at tt, S11 of -15.0 dB, a noise figure estimate of 10.3 dB,
a least mu of 1.0012 and a start-up of 0.885 us. The five mismatch samples
at slow_cold give an IF-chain IIP3 of -2.94 dBm at worst (``signoff sim
... if_iip3 --corner slow_cold --samples 5`` on commit 649830d). The README
holds the table of that run.

Curves
------

Every curve below is drawn by doc/datasheet.py from the records of the run
named under it, the same run as the results table.

Conversion gain and image rejection over the band, at each corner. The lines
are the receiver model's sweep and the points are the transistors' nominal
runs at 24, 27 and 30 GHz.

.. image:: datasheet_cg_irr.png

IF-chain two-tone in test mode, I path. The points are the fundamental and
the IM3 product at the IF load, with the auxiliaries on and off, and the
lines of slope 1 and 3 run from the measured points to the intercept. The
product drawn is the one that gives the lower intercept.

.. image:: datasheet_two_tone.png

Start-up of the bias lines after the supply ramp, for a 100 ns and a 10 us
ramp, at each corner of the run. Time runs from the ramp's end. The start-up
figure is the time until every bias stays within 1 % of its operating point.

.. image:: datasheet_startup.png

Blockers and compression
------------------------

Nothing filters the RF input ahead of the mixers, so an in-band blocker
reaches the switches and both IF stages at its full level. Two figures
describe how much the receiver takes. The input 1 dB compression point
(P1dB) is the level of a single tone at 27.00 GHz whose own conversion gain
has fallen by 1 dB. B1dB is the level of a blocker at 27.20 GHz that costs a
-50 dBm tone at 27.00 GHz 1 dB of its gain. Both are taken against the gain
of the -50 dBm tone alone and are interpolated between levels 3 dB apart.

With the LO on, the IF coupling networks and bias lines take tens of
nanoseconds to settle after a large signal appears. Each run is therefore
started from a short lead-in of itself with the IF nodes seeded, and a level
counts only where the desired tone's gain agrees within 0.1 dB between two
spans late in the run. The gain below is the settled small-signal gain of
these runs. It reads 0.2 to 0.4 dB over the whole-IP row of the results
table, whose runs are read before IF1's couplings have settled.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - Worst
     - Guaranteed for gain
   * - gain of the -50 dBm tone at 27.00 GHz, settled
     - 12.44 dB
     - 11.60 dB
     - 12.83 dB
     - 13.01 dB
     - 11.60 dB
     -
   * - input P1dB, tone at 27.00 GHz
     - -1.72 dBm
     - -2.59 dBm
     - -2.86 dBm
     - -1.46 dBm
     - -2.86 dBm at slow_cold
     - -4 dBm
   * - B1dB, blocker at 27.20 GHz against a -50 dBm tone at 27.00 GHz
     - -6.54 dBm
     - -7.19 dBm
     - -7.93 dBm
     - refused (above -9 dBm)
     - -7.93 dBm at slow_cold
     - -9 dBm

These figures come from ``make linearity`` on commit 93e6716 (extracted
core), with the levels run by hand at slow_cold and fast_cold as the design
notes list them. They are not part of the sign-off run. The sign-off run
checks the guaranteed levels at every corner instead (the rows
blocker_desense and blocker_compression), with one run a corner. Those runs
(``signoff sim signoff/festoon_rx.toml blocker``, commits fe1a225 and
55b501a) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - Limit
   * - gain loss of the -50 dBm tone, blocker at -9 dBm
     - 0.536 dB
     - 0.581 dB
     - 0.768 dB
     - 0.571 dB
     - 1 dB
   * - gain loss of a tone at -4 dBm
     - 0.440 dB
     - 0.677 dB
     - 0.712 dB
     - 0.349 dB
     - 1 dB

The guaranteed blocker level is -9 dBm at RF_IN, 1 dB under the worst
corner's B1dB rounded down. A blocker up to that level at 27.20 GHz costs
a wanted signal at 27.00 GHz at most 1 dB of gain at every corner. Other
frequencies and spacings in the band were not run. The guaranteed
compression level is -4 dBm.

Both are levels for gain, not safe levels for lasting input. IF2's drains
sit at VDD through their chokes and its sources at VSS, so a large signal
swings the drain-source voltage above VDD. The kit rates sg13_lv MOS at
1.6 V between any two terminals (VDS_MAX, VGD_MAX and VGS_MAX in its MOS
model parameters). A -4 dBm tone swings IF2's drains past that rating even
at slow_cold with 1.08 V, and a -9 dBm blocker does at fast_cold with
1.32 V. This was read from the blocker bench's blocker and compression
cases rerun with IF2's four drains saved (extracted core, commit f713b18,
tt, slow_cold and fast_cold), outside the sign-off run. No sign-off row
checks it, and the ff corner at 1.32 V and 85 C was not run.

Note that the receiver's IIP3 (+3.17 dBm at slow_cold, from the model) lies
far above both levels, because the IM3 products are extrapolated from low
levels and the stages compress long before the intercept. B1dB lies 4.6
to 5.1 dB under P1dB. A cubic stage would put it 3.0 dB under, since a
blocker of amplitude B costs a small tone (3/2) a3 B^2 / a1 of its gain
while a lone tone of amplitude A loses (3/4) a3 A^2 / a1. The extra 1.6
to 2.1 dB says the receiver is no longer a cubic stage at those levels:
IF1's drains leave saturation on the blocker's peaks and IF2's gates near
cut-off.

The curve shows the gain of the -50 dBm tone against the blocker's level at
each corner. The dotted lines lie 1 dB under each corner's gain without the
blocker.

.. image:: datasheet_blocker.png

Application notes
-----------------

- The coupler was fitted with the mixers as its loads. It is unbalanced by
  design when measured alone in 50 ohm, so it must stay with the mixers.
- The MGTR auxiliaries can be held off with AUX_EN at 0, which costs IIP3
  (the MGTR row and the two-tone curves). They are meant to stay on.
- A two-tone measurement in normal mode needs a long settle after the LO
  starts, because the bias lines and the IF coupling networks keep settling
  for tens of nanoseconds. Read too early, their slow drift lands on the IM3
  bins and looks like intermodulation.
