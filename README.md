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

RESULTS_TABLE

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
