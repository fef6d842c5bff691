# goodwake-lna

goodwake-lna is a duty-cycled wideband low-noise amplifier for the 3.0 to 5.0 GHz receive path of a low-band UWB ranging transceiver, on IHP SG13G2 with sg13_lv devices only. Its input stage is a CMOS inverter with a shunt-feedback resistor, which sets the input resistance and the gain and holds the inverter at its own trip point. Because no stage after the input DC block needs a coupling capacitor or a bias divider to recharge, the amplifier reaches full gain within tens of nanoseconds of enable and draws only leakage while off.

```
           bond wire     pad, ESD,      series      drawn core (lna_core)
RFIN ──[L1]──┬──[L3]──┤8 pF├── inverter TIA ──[Lg]── cascode CS ── follower ──┬── RFOUT
             │                  (Rf, header,    gate    (RD to PEAK,   (stopper,   │  50 ohm port
          top-up cap             footer)        coil     Lpk to VDD)   sink,       │  ∥ 150 fF
                                                                        header)   pull-down
EN, IREF ── lna_bias: enable inverters, reference mirror, cascode gate, start-up kicks
```

## Results

Figures are from the schematic with estimated wire loads, on the test board of `benches/board.inc`. The limits are the specification's.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| S21, least over 3.0 to 5.0 GHz | at least 10 dB | 12.62 dB | 6.45 dB (unmet) | 12.85 dB |
| S11, most over the band | at most -7 dB | -17.39 dB | -9.59 dB | -10.88 dB |
| least mu, 0.1 to 20 GHz | at least 1 | 1.22 | 1.21 | 1.24 |
| least mu with 1.5 nH supply wires (project row) | at least 1 | 1.21 | 1.20 | 1.08 |
| noise figure at 4 GHz | at most 5.5 dB | 4.17 dB | 6.05 dB (unmet) | 4.36 dB |
| tone gain at 4 GHz, -40 dBm | at least 10 dB | 15.33 dB | 8.70 dB (unmet) | 15.35 dB |
| wake-up | at most 40 ns | 9.5 ns | 6.75 ns | 17.0 ns |
| start-up from a discharged state | at most 40 ns | 18.5 ns | 13.5 ns | 23.6 ns |
| active power | at most 16 mW, tt only | 13.27 mW | | |
| power-down current | at most 5 µA, fast_hot only | | | 2.90 µA |
| IIP3 at 4 GHz (model) | at least -12 dBm | not built | not built | not built |

Each figure comes from `signoff run signoff/goodwake_lna.toml`, made by `make check` on 2026-12-23, and is from the schematic.

The rows that are not met, and the parts that are not built yet, are listed with their figures and reasons in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | 50 ohm RF input at the package end of the bond wire |
| RFOUT | output | drives the mixer (150 fF) and, on the test chip, a 50 ohm port through a 20 pF DC block |
| EN | input | enable, CMOS level, high is on |
| IREF | input | 100 µA reference current sunk by the IP |
| VDD, VSS | supply | 1.14 to 1.32 V, -40 to 105 C; three VDD and ten VSS pads are bonded |

## Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with OSDI support.
- The IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`).
- Python 3.11 with the packages of `requirements.txt`, and GNU make.

On a fresh machine these two commands do the set-up:

```
sudo apt-get install -y make
make setup
```

## Use

| Command | What it does |
|---|---|
| `make check` | runs the pytest tests, then `signoff run` on every configuration in `signoff/` (the CI test command) |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` |
| `make sizing` | prints the gm/ID sizing tables at the three corners |
| `make plots` | draws the datasheet plots from the last sign-off runs |
| `signoff sim signoff/goodwake_lna.toml BENCH --corner tt` | runs one bench at one corner while you design |

## Files

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE |
| benches/ | ngspice decks and the shared test board |
| goodwake/ | measurement code, sizing script and plots |
| signoff/ | the sign-off configuration, the copied limits file and the pending list |
| tests/ | pytest tests, and test inputs in tests/cases/ |
| doc/ | datasheet, design review table and design notes |
