# goodwake-lna

goodwake-lna is a duty-cycled wideband low-noise amplifier for the 3.0 to 5.0 GHz receive path of a low-band UWB ranging transceiver, on IHP SG13G2 with sg13_lv devices only. Its input stage is a CMOS inverter with a shunt-feedback resistor, which sets the input resistance and the gain and holds the inverter at its own trip point. A replica loop forward-biases the inverter's wells, which keeps its gain at slow process and low temperature, and a constant-gm loop sets the gain stage's gm, which holds the gain over the supply and temperature ranges. Because no stage after the input DC block needs a coupling capacitor or a bias divider to recharge, the amplifier reaches full gain within tens of nanoseconds of enable and draws only leakage while off.

```
           bond wire     pad, ESD,      series      drawn core (lna_core)
RFIN ──[L1]──┬──[L3]──┤8 pF├── inverter TIA ──[Lg]── cascode CS ── follower ──┬── RFOUT
             │                  (Rf, header,    gate    (RD to PEAK,   (stopper,   │  50 ohm port
          top-up cap             footer)        coil     Lpk to VDD)   sink,       │  ∥ 150 fF
                                                                        header)   pull-down
EN, IREF ── lna_bias: enable inverters, reference mirror, cascode gate, start-up kicks
           lna_wellbias: replica loop that forward-biases the inverter's wells (VNW, VPW)
           lna_gain: constant-gm loop of two replicas on the cascode stage's footer
```

## Results

Each figure below is from `signoff run` on the configurations in `signoff/`, run by `make signoff` on commit 557cb42 on 2026-12-25. The transistor figures are extracted: lna_core is simulated from its own extraction as one drawn cell, with the junctions of its isolated p-wells and n-wells added at their drawn sizes, inside goodwake_lna with its coils, pad and ESD clamps as estimates on the test board. The IIP3 row is judged on the behavioural model, fitted at each corner to runs of the extracted core. The limits are the specification's.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| S21, least over 3.0 to 5.0 GHz | at least 10 dB | 12.55 dB | 12.89 dB | 11.12 dB | extracted |
| S21, ten mismatch samples | at least 10 dB | 11.94 to 13.08 dB | 12.28 to 13.17 dB | 10.71 to 11.57 dB | extracted |
| S11, most over the band | at most -7 dB | -14.17 dB | -12.33 dB | -11.13 dB | extracted |
| noise figure at 4 GHz | at most 5.5 dB | 4.16 dB | 3.87 dB | 5.15 dB | extracted |
| wake-up | at most 40 ns | 14.5 ns | 17.0 ns | 15.5 ns | extracted |
| active power | at most 16 mW, tt only | 14.63 mW | | | extracted |
| power-down current | at most 5 µA, fast_hot only | | | 4.57 µA | extracted |
| IIP3 at 4 GHz | at least -12 dBm | -10.83 dBm | -11.47 dBm | -9.18 dBm | model |
| IIP3 at 4 GHz, `make two-tone` on commit 557cb42 (record) | | -10.44 dBm | not run | -9.54 dBm | extracted |
| model's S21 at 4 GHz against the transistors' | at most 1 dB apart | 0.42 dB | 0.28 dB | 0.47 dB | model |
| tone gain at 4 GHz, -40 dBm | at least 10 dB | 13.50 dB | 13.86 dB | 11.78 dB | extracted |
| least mu, 0.1 to 20 GHz | at least 1 | 1.22 | 1.19 | 1.26 | extracted |
| start-up from a discharged state | at most 40 ns | 28.9 ns | 32.2 ns | 28.3 ns | extracted |
| noise figure at 4 GHz, stretch | at most 4 dB, tt only | 4.16 dB (missed) | | | extracted |

`make crossings` runs the specification's binding rows outside CI at the crossings of its supply and temperature ranges with each process corner (`signoff/crossings/crossings.toml`). Each row that the specification judges on transistors holds at every crossing. The least S21 over the band is 10.26 dB, at ss with wcs passives, 1.14 V and 105 C. The transistor two-tone bench, run at five cold crossings where the gain is highest, gives its least IIP3, -11.77 dBm, at ff with bcs passives, 1.14 V and -40 C (`make two-tone-crossings` on commit 557cb42). At that crossing the IIP3 row, which is judged on the behavioural model, is missed: the model reads -12.05 dBm there, 0.28 dB below the transistors, so the row is listed in `signoff/pending` until the model's IIP3 fit is revised. The datasheet's section *Crossings* gives every figure.

Every binding row of the specification is met at the signoff corners. The noise-figure stretch row, which gates nothing, is missed at 4.16 dB against 4 dB at tt, because the gain stage's bias loop adds the noise of its footer and gate stopper, and the only changes that win it back raise the gain that the IIP3 at ff and -40 C has no room for. lna_core is drawn as one layout of 94,339 µm², which passes DRC and LVS in its own configuration, as does each of its five blocks. The open items are listed with their reasons in `signoff/pending`, which CI prints: the noise-figure stretch, one condition of the project's well-loop margin row, where the loop-gain bench finds the n-well on its clamp, two planted faults that patch schematics no bench simulates, the tool's limits on the well junctions, the settling of the wells at three crossings of the ranges, the model's IIP3 at one crossing, and the sizing script's closed-form input capacitance, which now reads 31% below ngspice. The datasheet, `doc/datasheet.rst`, gives the bonding, the well bias, the model's parameters, the crossings, the areas and the plots.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | 50 ohm RF input at the package end of the bond wire |
| RFOUT | output | drives the mixer (150 fF) and, on the test chip, a 50 ohm port through a 20 pF DC block |
| EN | input | enable, CMOS level, high is on |
| IREF | input | 100 µA reference current sunk by the IP; keep the pin's capacitance small, see the datasheet |
| VDD, VSS | supply | 1.14 to 1.32 V, -40 to 105 C |

The figures assume three VDD pads bonded one pad apart to the package, and eight VSS pads down-bonded one pad apart to a grounded exposed paddle, as modelled in `benches/board.inc`.

## Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with OSDI support, OpenVAF for the behavioural model, and KLayout for the kit's PCells.
- The IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`).
- Python 3.11 with the packages of `requirements.txt`, and GNU make.

On a fresh machine, as root or as a user with sudo, each of these commands installs what it needs (GNU make through apt, then the Python packages of `requirements.txt`) and runs one job:

| Command | Job |
|---|---|
| `./run.sh signoff` | draws the core and its blocks, then runs `signoff run` on every configuration in `signoff/` |
| `./run.sh test` | draws the core, then runs the pytest tests |
| `./run.sh check` | both, the tests first (the CI test command) |

## Use

| Command | What it does |
|---|---|
| `make check` | draws the core, runs the pytest tests, then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the five blocks and lna_core into build/gds with `goodwake/layout/`, then writes the core's netlist with its well junctions into build/wells with `goodwake/wells.py` |
| `make signoff` | draws the blocks, then runs `signoff run` on every configuration in `signoff/` |
| `make sizing` | runs the sizing bench at tt, slow_cold and fast_hot and prints the input stage's closed forms beside ngspice |
| `make plots` | draws the datasheet plots from the last sign-off run and `make two-tone`, and pictures of the drawn blocks and of lna_core |
| `make crossings` | runs the shortest benches and the model at nine crossings of the specification's ranges, outside CI, and holds the specification's binding rows there, with start-up and well settling to 40 ns |
| `make model` | compiles the behavioural model into build/model with OpenVAF |
| `make two-tone` | runs the whole amplifier's two-tone bench on transistors at tt and fast_hot, outside CI, and fits its IIP3 |
| `make two-tone-crossings` | runs the same two-tone bench at ff with bcs passives, -40 C, at 1.14 V and 1.32 V, and at tt, 1.2 V, -40 C, the crossings where the gain is highest; `make crossings` fits the model there |
| `signoff sim signoff/goodwake_lna.toml BENCH --corner tt` | runs one bench at one corner while you design |

## Sizing

The sizing bench (`sizing` in `signoff/goodwake_lna.toml`) runs `goodwake/sizing.py` once for each corner, on the extracted core and through signoff's kit header, so its corners are those of the limits file. You run it at all three corners with `make sizing`, or at one with `signoff sim signoff/goodwake_lna.toml sizing --corner tt --samples 0`. Each run leaves its decks, logs and tables in `build/sizing/CORNER/spec/sizing/CORNER/`.

The script first simulates the whole core from 50 ohm and reads the forward bias that `lna_wellbias` sets on VNW and VPW. Its gm/ID tables are swept at well biases from -100 to 500 mV, and the inverter's trip point, gm, output resistance, drain noise and capacitances are taken from them at the measured bias. The closed forms in `goodwake/sizing_equations.py` then give Rin, gain, the noise of Rf and of the inverter's channels, and Cin, which are printed beside ngspice.

| Closed form | What it includes |
|---|---|
| Rin and gain | the enable switches as source degeneration, the self-biased load |
| noise of Rf and channels | the DC block in the source impedance, the drain noise of inverter and load |
| Cin at 5 GHz | gate, overlap and drain junction capacitance, the extracted wiring, Cgd through the stage's gain, and the gate coil into the gain stage's gate on VX |

Note that the kit enlarges the gate charge and overlap of a schematic device (pre_layout=1), so the tables take pre_layout from the netlist that is simulated. The closed forms leave out the gate-induced noise and the delay of gm. You should expect Cin about a third below ngspice (367, 364 and 390 fF against 530, 510 and 595 fF at tt, slow_cold and fast_hot, `make sizing` on 2026-12-25 on the extracted core of commit 557cb42), because the 2.4 nH gate coil resonates with the gain stage's gate near 6 GHz, where the two-node model's series load is too coarse. The test of the closed form at tt allows 30 percent, so it stays in as an expected failure, listed in `signoff/pending`. The 595 fF at fast_hot lies just below the plan's 0.6 pF for Cin, and S11 there is -11.13 dB. No row reads the bench's figures, so CI runs it only through `tests/test_sizing.py` at tt.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE |
| benches/ | ngspice decks and the shared test board |
| model/ | the behavioural model in Verilog-A |
| goodwake/ | measurement code with the IIP3 fit, the model's characterisation, the sizing script and its closed forms, the layout script (`goodwake/layout/`, one file a block), the well junctions of the drawn core (`wells.py`), the rule measurement of LU.b and wide-metal spacing, and plots |
| signoff/ | the models configuration of the whole amplifier, one analog configuration for each drawn block and for lna_core, the crossings configuration, the copied limits file and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review table and design notes |
