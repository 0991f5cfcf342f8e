# festoon-rx

festoon-rx is the receive front end of one element of a 24 to 30 GHz
phased-array backhaul chip, on IHP SG13G2 with sg13_lv MOS at 1.2 V. It is a
mixer-first I/Q receiver with a 2 GHz IF. The RF input is split in quadrature
by a coupled-line coupler, down-converted by two single-balanced passive NMOS
mixers, amplified by two IF stages in each path and combined by a lumped IF
quadrature hybrid into a 100 ohm differential load. Nothing sits ahead of the
switches, so in-band linearity is set by the mixers and the IF chain. The IF
stages use MGTR gm3 cancellation: each main device has three auxiliary devices
of different sizes on lower gate biases, which flatten the stage's gm3.

```
                  +-- I mixer -- IF1 (tuned cascode MGTR) -- IF2 (MGTR gm) --+
RF_IN -- coupler -+                                                          +-- IF hybrid -- IF_P/IF_N
                  +-- Q mixer -- IF1 (tuned cascode MGTR) -- IF2 (MGTR gm) --+
                         ^ LO_P/LO_N through the LO network and gate-bias tees
   TEST_P/TEST_N -- injection switches into the I or Q IF node
   IREF -- bias generator (main, aux 1-3, cascode, mixer I/Q) -- monitor mux -- MON
   RST_N TEST_EN PATH_SEL AUX_EN MON_SEL -- controller (kit standard cells)
```

## Results

Every figure below comes from one run, `signoff run signoff/festoon_rx.toml`
at commit 6a0d906, on the schematic (no layout is drawn or extracted yet).
Each is the worst over the corners the row names (tt, slow_hot, slow_cold,
fast_cold), and image rejection is the worst of five mismatch samples at each
corner.

| figure | specification | result | where | view |
|---|---|---|---|---|
| conversion gain, 24 to 30 GHz | at least 8 dB | 8.92 dB (12.10 at tt) | slow_cold, 30 GHz | schematic |
| image rejection, 24 to 30 GHz | at least 20 dB | 20.6 dB | slow_cold, sample 4 | schematic, mismatch |
| IF-chain IIP3, test mode | at least -6 dBm | -2.8 dBm (+3.6 at tt) | fast_cold | schematic |
| MGTR improvement in IF-chain IIP3 | at least 6 dB | 7.4 dB | tt | schematic |
| test-mode gain against in-circuit IF gain | within 1.5 dB | 0.63 dB | slow_hot | schematic |
| receiver in-band IIP3 | at least -3 dBm | not measured, model not built | | model |
| DC power | at most 20 mW | 17.5 mW | tt | schematic |
| S11 with the LO on (stretch) | at most -10 dB | -12.1 dB | slow_cold, 30 GHz | schematic |
| DSB noise figure, estimate (stretch) | at most 15 dB | 10.8 dB | slow_cold | schematic, estimate |
| whole IP from its pins, 27 GHz | at least 8 dB | 9.4 dB (12.4 at tt) | slow_cold | schematic |
| IF1 stability, least mu from 0.1 to 60 GHz | at least 1 | 1.007 | slow_cold | schematic |
| bias start-up, settle after the supply ramp | at most 10 us | 0 us | every corner | schematic |

The noise figure is an estimate, because ngspice has no periodic noise
analysis. It is the `.noise` figure of the IF chain in test mode, where the
tester's source resistors and the injection switch stand in for the source
and the mixer's on-resistance, plus 10 log(pi^2/8) for the noise that a
50 % duty switching mixer folds from the odd LO harmonics, plus the
coupler's loss from an AC run into 50 ohm.

What is not built yet (the receiver model, the controller's benches and
flow, the drawn core and the planted faults) is listed in signoff/pending
with the one figure still outside its design rule, the IF passband flatness.

## Design notes

- The auxiliary devices of each MGTR stage are cross-coupled: each one's
  drain sits on the opposite output. At the main devices' 10 uA/um and
  L = 0.13 um the main gm3 is positive in this kit, so lower-biased
  auxiliaries on the same output would add to it.
- IF1 has a common-mode trap at its output, so that the second harmonic at
  IF2's gates does not leave an IM3 that no auxiliary can cancel.
- The coupler is fitted with the mixers as its loads and is unbalanced in
  50 ohm by design.
- Test mode needs the LO off. With the LO driven, an off mixer still
  conducts at the LO peaks.
- The LO input is matched to about -1 dB only, because the LO network is a
  high-impedance tank that gives the switch gates about 0.67 V of swing.

doc/notes.rst keeps each design failure with its cause and fix, and
doc/design_review.rst the findings of the plan's review with the test or run
that covers each.

## Use

| command | what it does |
|---|---|
| `make` | synthesises the controller and writes its SPICE netlist under build/ |
| `make sim` | runs the main bench (whole IP from its pins, 27 GHz) at typical |
| `make test` | runs the measurement tests, then `signoff run` on every configuration in signoff/ |

`make test` is the test command that CI runs. Each configuration's verdict is
the last line that `signoff` prints, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending, which CI prints.

## Tools

| tool | use |
|---|---|
| `signoff` | the sign-off command, which runs the benches at every corner and judges each figure against the specification's table |
| ngspice 45 with the kit's OSDI models | every bench |
| Yosys (with read_slang) | synthesis of the controller to sg13g2 cells |
| Python 3 with NumPy, and pytest | measurements and their tests |
| IHP SG13G2 PDK in `$PDK_ROOT` | devices, models and standard cells |

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one subcircuit a file, with the reason for each size beside the device |
| bench/ | ngspice decks and their post scripts |
| festoon/ | measurements (phasors, gain, image rejection, IIP3, settling, mu) |
| rtl/, flow/ | the controller and its synthesis |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
| tests/ | measurement tests and their cases |
