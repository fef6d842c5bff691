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

Each figure below is from `signoff run` on the configurations in `signoff/`, run by `make signoff` on commit 02d7753 on 2026-12-26. The transistor figures are extracted: lna_core is simulated from its own extraction as one drawn cell, with the junctions of its isolated p-wells and n-wells added at their drawn sizes, inside goodwake_lna with its coils, pad and ESD clamps as estimates on the test board. The IIP3 row is judged on the behavioural model, fitted at each corner to runs of the extracted core. The limits are the specification's.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| S21, least over 3.0 to 5.0 GHz | at least 10 dB | 12.90 dB | 12.89 dB | 11.98 dB | extracted |
| S21, ten mismatch samples | at least 10 dB | 12.46 to 13.26 dB | 12.58 to 13.22 dB | 11.81 to 12.14 dB | extracted |
| S11, most over the band | at most -7 dB | -14.12 dB | -12.33 dB | -11.22 dB | extracted |
| noise figure at 4 GHz | at most 5.5 dB | 4.10 dB | 3.87 dB | 4.87 dB | extracted |
| wake-up | at most 40 ns | 15.0 ns | 17.5 ns | 16.75 ns | extracted |
| active power | at most 16 mW, tt only | 14.72 mW | | | extracted |
| power-down current | at most 5 µA, fast_hot only | | | 4.68 µA | extracted |
| IIP3 at 4 GHz | at least -12 dBm | -10.94 dBm | -11.46 dBm | -9.61 dBm | model |
| IIP3 at 4 GHz, `make two-tone` on commit 02d7753 (record) | | -10.69 dBm | not run | -9.88 dBm | extracted |
| model's S21 at 4 GHz against the transistors' | at most 1 dB apart | 0.43 dB | 0.28 dB | 0.48 dB | model |
| tone gain at 4 GHz, -40 dBm | at least 10 dB | 13.87 dB | 13.86 dB | 12.60 dB | extracted |
| least mu, 0.1 to 20 GHz | at least 1 | 1.22 | 1.19 | 1.25 | extracted |
| start-up from a discharged state | at most 40 ns | 29.2 ns | 32.9 ns | 28.6 ns | extracted |
| noise figure at 4 GHz, stretch | at most 4 dB, tt only | 4.10 dB (missed) | | | extracted |

`make crossings` runs the specification's binding rows outside CI at thirteen crossings of its supply and temperature ranges with each process corner, four of which pair fast transistors with wcs passives and slow transistors with bcs passives (`signoff/crossings/crossings.toml`). On commit 02d7753 S21, S11, the noise figure and mu hold at every crossing: the least S21 over the band is 10.33 dB, at ss with wcs passives, 1.14 V and 105 C, where the noise figure is 5.35 dB, and fast transistors with wcs passives give 10.56 dB at 1.14 V and 105 C. The IIP3 does not hold at every crossing. The transistor two-tone bench (`make two-tone-crossings`) gives -12.08 dBm at ff with bcs passives, 1.14 V, -40 C, -12.26 dBm at ss with bcs passives, 1.32 V, -40 C and -12.09 dBm at the same crossing at 1.2 V, below the specification's -12 dBm, and the behavioural model, on which the row is judged, reads -12.23, -12.21 and -12.26 dBm there (`make crossings`). At ss with bcs passives, 1.14 V, -40 C one run of the same bench at -30 dBm a tone (`signoff sim` with `--at power=-30`, extracted) gives -11.40 dBm. The gain stage's bias loop sets its gm from a resistor that follows the passives' corner; a narrower footer held the IIP3 at ff, 1.14 V, -40 C but took S21 to 9.85 dB at ff with wcs passives, 1.14 V, 105 C, so S21, the amplifier's main job, was kept (design note *Passives against transistors*). Start-up and the wells' settling miss the project's 40 ns at four crossings, and the wake bench stopped on its first step at ff with bcs passives, 1.32 V, -40 C. Each of these misses is listed in `signoff/pending`, and the datasheet's section *Crossings* gives every figure.

Every binding row of the specification is met at the signoff corners. The noise-figure stretch row, which gates nothing, is missed at 4.10 dB against 4 dB at tt, because the gain stage's bias loop adds the noise of its footer and gate stopper, and the only changes that win it back raise the gain that the IIP3 at the cold crossings has no room for. lna_core is drawn as one layout of 94,339 µm², which passes DRC and LVS in its own configuration, as does each of its five blocks. The open items are listed with their reasons in `signoff/pending`, which CI prints: the noise-figure stretch, one condition of the project's well-loop margin row, where the loop-gain bench finds the n-well on its clamp, two planted faults that patch schematics no bench simulates, the tool's limits on the well junctions, the settling of the wells at four crossings of the ranges and a wake run that stopped on its first step at one, the IIP3 at three cold crossings on transistors and on the model, the unbuilt I/Q mixer, and the sizing script's closed-form input capacitance, which now reads 31% below ngspice. The datasheet, `doc/datasheet.rst`, gives the bonding, the well bias, the model's parameters, the crossings, the areas and the plots.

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
| `make crossings` | runs the shortest benches and the model at thirteen crossings of the specification's ranges, outside CI, and holds the specification's binding rows there, with start-up and well settling to 40 ns |
| `make model` | compiles the behavioural model into build/model with OpenVAF |
| `make two-tone` | runs the whole amplifier's two-tone bench on transistors at tt and fast_hot, outside CI, and fits its IIP3 |
| `make two-tone-crossings` | runs the same two-tone bench at ff with bcs passives, -40 C, at 1.14 V and 1.32 V, at tt, 1.2 V, -40 C, and at ss with bcs passives, -40 C, at 1.32 V and 1.2 V, the crossings where the gain is highest; `make crossings` fits the model there |
| `signoff sim signoff/goodwake_lna.toml BENCH --corner tt` | runs one bench at one corner while you design |

## Sizing

The sizing bench (`sizing` in `signoff/goodwake_lna.toml`) runs `goodwake/sizing.py` once for each corner, on the extracted core and through signoff's kit header, so its corners are those of the limits file. You run it at all three corners with `make sizing`, or at one with `signoff sim signoff/goodwake_lna.toml sizing --corner tt --samples 0`. Each run leaves its decks, logs and tables in `build/sizing/CORNER/spec/sizing/CORNER/`.

The script first simulates the whole core from 50 ohm and reads the forward bias that `lna_wellbias` sets on VNW and VPW. Its gm/ID tables are swept at well biases from -100 to 500 mV, and the inverter's trip point, gm, output resistance, drain noise and capacitances are taken from them at the measured bias. The closed forms in `goodwake/sizing_equations.py` then give Rin, gain, the noise of Rf and of the inverter's channels, and Cin, which are printed beside ngspice.

| Closed form | What it includes |
|---|---|
| Rin and gain | the enable switches as source degeneration, the self-biased load |
| noise of Rf and channels | the DC block in the source impedance, the drain noise of inverter and load |
| Cin at 5 GHz | gate, overlap and drain junction capacitance, the extracted wiring, Cgd through the stage's gain, and the gate coil into the gain stage's gate on VX |

Note that the kit enlarges the gate charge and overlap of a schematic device (pre_layout=1), so the tables take pre_layout from the netlist that is simulated. The closed forms leave out the gate-induced noise and the delay of gm. You should expect Cin about a third below ngspice (367, 364 and 390 fF against 534, 509 and 602 fF at tt, slow_cold and fast_hot, `make sizing` on 2026-12-26 on the extracted core of commit 02d7753), because the 2.4 nH gate coil resonates with the gain stage's gate near 6 GHz, where the two-node model's series load is too coarse. The test of the closed form at tt allows 30 percent, so it stays in as an expected failure, listed in `signoff/pending`. The 602 fF at fast_hot lies just above the plan's 0.6 pF for Cin, and S11 there is -11.22 dB. No row reads the bench's figures, so CI runs it only through `tests/test_sizing.py` at tt.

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
