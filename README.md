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

The figures below come from one run, `bash .ci/run` in a clean clone of
commit eb4f477 with an empty HOME, whose `signoff run` judges both
configurations. It took 5375 s. The core's configuration gave SIGNOFF
PASS. The receiver's gave SIGNOFF FAIL, because the model bench at
fast_cold refused its mixer fit (the receiver's IM3 at 24 GHz rose
3.42 dB/dB, outside the bench's 3 +/- 0.4), which left the receiver IIP3
and the model's gain agreement without a figure at fast_cold and the LO
network's fault unjudged. Those rows are on the pending list. Every other
row was met. The rows the table names from a `signoff sim` run of this
change were written before the CI run had finished them. The core (mixers and IF stages) is the extracted
layout in every bench, with the IF coils, coupler, LO network, hybrid, bias
generator, test path and controller as schematics, which is how they stay in
the chip. Each figure is the worst over the corners the row names (tt,
slow_hot, slow_cold, fast_cold), and the rows with mismatch take the worst
of five samples at each corner. doc/datasheet.rst has every corner from the
last landing's run.

| figure | specification | result | where | view, run |
|---|---|---|---|---|
| conversion gain, 24 to 30 GHz | at least 8 dB | 10.60 dB (11.52 at tt) | slow_hot | extracted core, CI run of eb4f477 |
| conversion gain, every mismatch sample | at least 8 dB (own row) | 10.26 dB | slow_hot, sample 1 | extracted core, mismatch, the same run |
| image rejection, 24 to 30 GHz | at least 20 dB | 24.02 dB | slow_hot, sample 4 | extracted core, mismatch, the same run |
| IF-chain IIP3, test mode | at least -6 dBm | -2.83 dBm (+4.45 at tt) | slow_cold | extracted core, the same run |
| IF-chain IIP3, every mismatch sample at slow_cold | at least -6 dBm (own row) | -2.94 dBm | sample 2 | extracted core, `signoff sim ... if_iip3 --corner slow_cold --samples 5` on 649830d |
| MGTR improvement in IF-chain IIP3 | at least 6 dB | 7.95 dB (on +5.49, off -2.47 dBm) | tt | extracted core, CI run of eb4f477 |
| test-mode gain against in-circuit IF gain | within 1.5 dB | 0.96 dB | slow_hot | extracted core, the same run |
| receiver in-band IIP3, 24 to 30 GHz | at least -3 dBm | +3.29 dBm (+5.22 at tt) | slow_cold | model fitted on the extracted core; tt from the CI run, slow_cold from `signoff sim ... model --corner slow_cold` on 649830d |
| model against transistors, conversion gain at 24, 27, 28.5, 30 GHz | within 1 dB | 0.47 dB (0.37 at tt) | slow_cold | model and extracted core, the same runs |
| model against the whole-receiver two-tone at 28.50 and 28.60 GHz (own row) | within 1 dB | 0.06 dB at tt (transistors +5.08 dBm, guard 22.2 dB), 0.15 dB at slow_cold (+3.43 dBm, guard 21.8 dB) | tt and slow_cold | the same runs |
| DC power | at most 20 mW | 18.44 mW | tt | extracted core, CI run of eb4f477 |
| S11 with the LO on (stretch) | at most -10 dB | -15.0 dB | slow_cold | extracted core, the same run |
| DSB noise figure, estimate (stretch) | at most 15 dB | 10.3 dB | slow_hot | extracted core, estimate, the same run |
| whole IP from its pins, 27 GHz | at least 8 dB | 10.98 dB (11.79 at tt) | slow_hot | extracted core, the same run |
| IF1 stability, least mu from 0.1 to 316 GHz | at least 1 | 1.0012 | slow_hot | extracted core, the same run |
| bias start-up, settle after the supply ramp (100 ns and 10 us) | at most 10 us | 0.885 us | slow_cold | schematic, the same run |
| core balance, worst I/Q or P/N share (own row of the core) | at most 0.01 | 0.0009 | tt | extracted core, the same run (core's configuration) |
| desired tone's gain loss, blocker at 27.20 GHz at -9 dBm (own row) | within 1 dB | 0.718 dB | slow_cold | extracted core, `signoff sim ... blocker --corner slow_cold` on 649830d |
| gain loss of a tone at -4 dBm, 27.00 GHz (own row) | within 1 dB | 0.681 dB | slow_cold | the same run |
| input P1dB, 27.00 GHz | none (recorded) | -2.86 dBm | slow_cold | `make linearity` on 93e6716, before the unit version |
| B1dB, blocker at 27.20 GHz, -50 dBm tone at 27.00 GHz | none (recorded) | -7.93 dBm | slow_cold | the same sweep |

The controller's vector bench, reset test and routed flow are unchanged
since the last landing's run (0 failures, 0 unknowns, 0 violations, slack
4.55 ns slow and 4.35 ns fast).

The noise figure is an estimate, because ngspice has no periodic noise
analysis. It is the `.noise` figure of the IF chain in test mode, where the
tester's source resistors and the injection switch stand in for the source
and the mixer's on-resistance, plus 10 log(pi^2/8) for the noise that a
50 % duty switching mixer folds from the odd LO harmonics, plus the
coupler's loss from an AC run into 50 ohm.

Four planted faults are checked by `signoff run`: the six auxiliary
pull-downs driven from AUX_ON (the mode walk's errors), the MON_SEL decode
off by one (logic bench), the LO shunt inductor written 68 pH for 680 pH
(the model's receiver IIP3, by its own row at fast_cold, so that the fault
reruns the model bench at one corner), and, in the core's own
configuration, the IF2 outputs drawn without their shield (core balance).
signoff/pending lists what is not met or not built yet: the IF node's
capacitance against its budget, the time steps that fail their half-step
check, the IF-chain runs at ss with 1.32 V, where the IM3 slope falls under
the gate, CI's time, and the open parts of the linearity work.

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
- The core (both mixers and both IF stages) is drawn by layout/rx_core.py.
  One receive path is drawn once and placed twice, mirrored about the centre
  line, and each block inside it is drawn as a half placed twice, so I and Q,
  and P and N, are exact twins. The IF coils sit outside the core in
  rx_ifload and attach at its pins.
- Magic extracts the core with one transistor a finger. The receiver's
  benches simulate that netlist with the fingers merged back into the
  schematic's unit instances (flow/merge_fingers.py), which keeps every
  extracted capacitor and runs about seven times faster. The core's own
  configuration, signoff/rx_core.toml, runs its LVS on Magic's netlist and
  simulates the merged one, and its layout fault rebuilds both.
- With the LO on, IF1's coupling networks (1.9 pF with 20 kohm) keep
  settling for about 50 ns after start-up. Two-tone and blocker runs either
  fit that drift out of the record (rxtone, with a guard bin midway between
  the tones) or start from a short lead-in of themselves with the IF nodes
  seeded (blocker).
- The IF2 main devices have their own bias line, VBM2, from a loop on a
  replica whose drain sits near VDD, so IF2's current tracks its drain
  voltage. IF2's auxiliaries have their own lines too (VB2A1 to VB2A3),
  from loops built the same way, so IF2's auxiliary share holds within 1 %
  from 1.08 to 1.32 V. Every auxiliary device in the core is split into
  units of whole fingers, and the replicas at L 0.13 um into two to four
  instances, while the bias generator's long-channel mirrors and legs are
  one instance each, since the kit's length draw is not scaled by area and
  matters only at short channels.
- IF-chain two-tone runs (if_iip3, mgtr) start from a 21 ns lead-in whose
  mean gate offsets seed IF1's and IF2's coupled main gates, and read their
  lines on the simulator's own points. A level counts only where both IM3
  products stand 10 dB above the record's empty bins and the slope between
  levels lies within 3 +/- 0.5.
- The controller enters the benches where it only holds a mode (rf,
  if_iip3, mgtr, testgain, noise, the model bench) as a logic view of its
  own gate netlist, XSPICE gates with the Liberty's functions and delays,
  generated by flow/logic_view.py. main, power, modes and the blocker bench
  keep its transistors, and a test compares both views' 20 outputs over all
  256 input codes.

doc/notes.rst keeps each design failure with its cause and fix, and
doc/design_review.rst the findings of the plan's review with the test or run
that covers each.

## Use

| command | what it does |
|---|---|
| `make` | synthesises the controller and writes its SPICE netlist and its logic view, draws the core (build/rx_core.gds) and extracts it, all under build/ |
| `make plot` | draws doc/rx_core.png from the built GDS |
| `make sim` | runs the main bench (whole IP from its pins, 27 GHz) at typical |
| `make logic` | runs the controller's vector bench (Verilator) and reset test (Icarus) in build/logic |
| `make flow` | takes the controller through the stock OpenROAD flow in build/flow and times it at the slow and fast corners |
| `make linearity` | sweeps a single tone to compression and a blocker against a -50 dBm tone at every corner, and the whole receiver's two-tone at tt, through signoff/dev_linearity.toml into build/linearity, and draws doc/datasheet_blocker.png |
| `make datasheet RUN=<folder> RUN_NAME="..."` | draws the datasheet's curves and writes its results table from a sign-off run's records |
| `make test` | runs the measurement tests, then `signoff run` on every configuration in signoff/, both at once, each into build/logs/ |

Every target that reads the kit checks first that `$PDK_ROOT` holds
ihp-sg13g2, and stops with the folder's name otherwise.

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
| OpenVAF | compiles the Verilog-A receiver model to OSDI for ngspice |
| Verilator 5 and Icarus Verilog 13 | the controller's vector bench and reset test |
| OpenROAD with ORFS in `$FLOW_HOME` | place, route and timing of the controller |
| matplotlib | the datasheet's curves (`make datasheet` only) |
| KLayout with its Python module | drawing the core from the kit's PCells, DRC |
| Magic and netgen | extraction and LVS of the core, through `signoff` |
| Python 3 with NumPy, and pytest | measurements and their tests |
| IHP SG13G2 PDK in `$PDK_ROOT` | devices, models and standard cells |

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one subcircuit a file, with the reason for each size beside the device |
| bench/ | ngspice decks and their post scripts |
| festoon/ | measurements (phasors, gain, image rejection, IIP3, settling, mu) and the receiver model's fits and sweep |
| rtl/, tb/, flow/ | the controller, its benches, its synthesis and OpenROAD flow, and the finger merge of the extracted core |
| model/ | the Verilog-A receiver model (mixer and IF chain) and rx_model.spice around the lumped coupler and hybrid |
| layout/ | the core's layout script and its picture |
| signoff/ | the receiver's configuration, the core's own configuration, the locked limits, the pending list, and the development configurations that CI leaves out: dev_crossings.toml (crossed corners), dev_linearity.toml (the linearity sweep), dev_drift.toml (the 100 ns drift study) and dev_aux_bias.toml (the auxiliary bias over supply and mismatch, and the length draw) |
| doc/ | the datasheet and its generator, design review table and design notes |
| tests/ | measurement tests, their cases and the planted fault patches |
