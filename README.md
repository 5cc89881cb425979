# KATRO

KATRO is a production-trimmed 1.000 MHz relaxation oscillator hard macro on SKY130. It is the always-on timebase of a wearable biosignal chip's sampling sequencer, and it starts and holds its frequency from a sagging coin cell (1.4 to 1.98 V, 0 to 70 C) with no clock or reference from outside.

A MIM timing capacitor is charged and discharged by equal currents from a 6-bit trim DAC. A source-degenerated V-to-I stage turns the capacitor voltage into a current through a poly resistor R, and a current Schmitt trigger with fully adjustable hysteresis compares that current with two thresholds, I_I + I_o and I_I. A matched-mirror current comparator is fed back through a differential switching pair that adds I_o, so the hysteresis is a current ratio and the period is

    T = 2·C·R·I_o / I_chg + 4·t_d

where t_d is the loop delay of one edge. I_o and I_chg are unit counts of one NMOS array fed by one beta-multiplier bias, so the frequency depends on R·C and unit ratios, not on the supply or the bias level. The trim code is a set of static pins.

    vdd ─┬─────────────────┬────────────────────────────────────┐
    ┌────┴─────┐ iref  ┌───┴────────┐ ichg, idis  ┌──────────┐   │
    │ bias     ├──────►│ trim DAC   ├────────────►│ ramp     │   │
    │ β-mult,  │       │ NMOS unit  │             │ C, MOS   │   │
    │ start-up │       │ array      ├──┐          │ switches │   │
    └──────────┘       └─────▲──────┘  │ io, ii,  └─┬──▲──▲──┘   │
                     trim0..5│         │ ifold, ib  vcap up upb  │
                             │         │            │  │  │      │
                          ┌──┴───────┐ │  ┌─────────▼──┴──┴───┐  │
                          │ V-to-I   │◄┘  │ current Schmitt,  │  │
                          │ R, folded├───►│ buffers           ├──┴─► clk (20 fF)
                          └──────────┘ ix └───────────────────┘
                          └──────────── katro_core ───────────┘

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.4 to 1.98 V |
| vss | ground | |
| trim0 .. trim5 | input | static trim code, trim5 is the MSB, CMOS levels of vdd |
| clk | output | 1.000 MHz after trim, drives 20 fF |

The top subcircuit is `katro vdd vss trim0 trim1 trim2 trim3 trim4 trim5 clk` in netlist/katro.spice.

## Results

RESULTS

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, the SKY130 PDK under $PDK_ROOT, and Python 3 with numpy, scipy and pytest (.ci/run installs the Python packages). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which every run prints.

| Command | What it does |
|---|---|
| `make osc` | the main job: the osc bench of the whole macro at tt |
| `make test` | the tests: pytest, then `signoff run signoff/katro.toml` whole, then signoff/pending |

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block, and the core and the top that join them |
| benches/ | ngspice decks of the specification's benches and the block benches |
| katro_trim/ | the production trim procedure, the period measurement and the command benches |
| tests/ | pytest tests, with their own input files in tests/cases/ |
| signoff/ | the configuration, the locked corners and rows, and the pending list |
| doc/ | the design review and the notes on design failures |
