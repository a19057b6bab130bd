# Rasband

Rasband is a differential low-noise amplifier for the 1.8, 1.9 and 2.1 GHz
cellular bands in SKY130. Each half is an nfet_01v8 common-source stage with
a cascode, loaded by an LC tank whose 6 nH coil sits outside the core. A
res_high_po resistor in series with a MIM blocking capacitor feeds each tank
node back to its own gate, so the input resistance is set near 100 ohm per
side and one external LC match serves all three bands. Two switched MIM units
retune the tanks, a 3 kohm load across them keeps the input steady as the tank
moves over corners, and a switched capacitive divider at the outputs gives a
low-gain mode about 10 dB down. A beta-multiplier with a start-up leg sets the
bias, and a replica with its own cascode mirrors it into the pair at 35 times
its current. The IP works from 1.62 to 1.98 V and from -40 to 85 C.

```
                 vdd                                        vdd
                  |                                          |
             rasband_coil                               rasband_coil
                  |                                          |
  inp --+-- pair + cascode --+-- tankp      tankn --+-- pair + cascode --+-- inn
        |                    |     |          |     |                    |
        +------ Rf, Cb ------+   rasband_tank (band0, band1)+---- Rf, Cb +
                                   |          |
                             rasband_atten (lowgain)
                                   |          |
                                  outp       outn

  rasband_bias --iref_a--> replica, Rb --> gates     --iref_b--> vcas --> cascode gates
```

## Results at typical

Figures at tt, 1.8 V and 27 C, with the benches' 200 ohm source, fixed match
(45 nH across the pair, 27 pF in each leg, both of Q 40) and mixer load (150
fF and 2 kohm on each output). The extracted column comes from `signoff run
signoff/rasband.toml`, which simulates the core as extracted by Magic from
layout/rasband_core.tcl and the bias block as its schematic. Its table labels
such rows "schematic" because the bias is not drawn, while the cells it
simulates name the core as extracted. The schematic column comes from
`signoff sim signoff/rasband.toml BENCH --schematic --corner tt`. The fixed
tank MIM was retuned on the extracted core, so the schematic alone peaks 6 to
9 % high (1.8 GHz band at 1.92 GHz, 2.1 GHz band at 2.29 GHz).

| Figure | Extracted | Schematic | Bench |
| --- | --- | --- | --- |
| High-gain voltage gain, 1.8 / 1.9 / 2.1 GHz (dB) | 16.9 / 17.4 / 18.1 | 17.0 / 17.3 / 17.8 | ac |
| Differential S11, 1.8 / 1.9 / 2.1 GHz (dB) | -22.8 / -22.6 / -21.7 | -15.9 / -14.1 / -11.4 | ac |
| Noise figure, 1.8 / 1.9 / 2.1 GHz (dB) | 2.28 / 2.29 / 2.31 | 2.32 / 2.32 / 2.32 | noise |
| -3 dB span, 1.8 GHz band (GHz) | 1.60 to 2.09 | 1.67 to 2.19 | ac |
| -3 dB span, 1.9 GHz band (GHz) | 1.68 to 2.20 | 1.77 to 2.34 | ac |
| -3 dB span, 2.1 GHz band (GHz) | 1.83 to 2.40 | 1.98 to 2.63 | ac |
| Gain step at 2.1 GHz (dB) | 9.72 | 10.44 | ac |
| Lowest Rollett K, 0.1 to 10 GHz, all eight pin states | 1.27 | 1.26 | stability |
| Input 1 dB compression at 2.1 GHz (dBm) | -6.5 | -6.4 | p1db |
| Supply power (mW) | 13.8 | 13.8 | power |
| Pair current after a 1 ms supply ramp (mA) | 7.26 | 7.26 | startup |
| Worst gain imbalance of 30 mismatch samples (dB) | 0.21 | 0.22 | mismatch |

The drawn core measures 165.0 by 148.5 um (24,507 um², from `signoff run
signoff/rasband_core.toml`), which passes DRC in the kit's KLayout deck and
in Magic's rules, matches its schematic in LVS, and meets core_gain at every
corner (least 14.59 dB at slow_hot).

![rasband_core layout](doc/rasband_core_layout.png)

## Margins

Every row of the specification at its worst corner, on the extracted core,
from `signoff run signoff/rasband.toml`. The design also keeps two margins of
its own: at least 13 dB of gain at every centre and corner, and at most 3.0
dB of noise figure at slow_hot.

| Row | Limit | Worst | Corner |
| --- | --- | --- | --- |
| Gain, 1.8 / 1.9 / 2.1 GHz | at least 10 dB | 14.59 / 15.10 / 15.99 dB | slow_hot |
| S11, 1.8 / 1.9 / 2.1 GHz | at most -7 dB | -10.67 / -10.43 / -10.14 dB | fast_cold |
| Span of the 1.8 GHz band | contains 1.8 GHz | 1.697 GHz low edge, 1.946 GHz high edge | fast_cold, slow_cold |
| Span of the 1.9 GHz band | contains 1.9 GHz | 1.774 GHz low edge, 2.049 GHz high edge | fast_cold, slow_cold |
| Span of the 2.1 GHz band | contains 2.1 GHz | 1.922 GHz low edge, 2.251 GHz high edge | fast_cold, slow_cold |
| Gain step at 2.1 GHz | 8 to 12 dB | 9.40 to 9.85 dB | slow_hot, slow_cold |
| Noise figure, 1.8 / 1.9 / 2.1 GHz | at most 4.5 dB | 2.93 / 2.94 / 2.97 dB | slow_hot |
| Gain imbalance, 30 samples | at most 0.5 dB | 0.21 dB at tt, 0.24 dB over the corners | fast_cold |
| Input 1 dB compression | at least -20 dBm | -6.5 dBm | tt only |
| Supply power | at most 16 mW | 13.8 mW | tt only |
| Rollett K | at least 1 | 1.23 | fast_cold |
| Pair current after start-up | at least 2 mA | 4.71 mA | slow_cold |
| Open control pins against band 00 | at most 0.1 dB | 0.0002 dB | tt |
| core_gain, core alone | at least 10 dB | 14.59 dB | slow_hot |
| Model against transistors, peak high-gain gain | at most 1 dB | 0.164 dB | slow_hot |
| IIP3 from the model (stretch) | at least -10 dBm | 0.48 dBm | slow_cold |

At -20 dBm, the least input compression point allowed, the largest
drain-source, gate-source or gate-drain voltage of any device is 1.73 V at tt
and 1.95 V at fast_cold (cascodes, 2.1 GHz band), against 1.98 V, and every
device stays within 1.98 V up to -15.0 dBm at tt and -19.2 dBm at fast_cold.
At -15 dBm every off switch keeps its gate at most 0.05 V above its channel,
far below its threshold. These come from the stress bench on the schematic,
which drives each mode at its own gain peak because the schematic's tanks sit
6 to 9 % above the extracted ones (`signoff sim signoff/rasband.toml stress
--schematic --corner tt,fast_cold`).

The model rows come from `make model`, which fits the Verilog-A model to the
extracted core at each corner and simulates the fitted model over the same
sweeps. The datasheet, doc/datasheet.md, gives every row with its margin, the
pins and their levels, the model's parameters at each corner, the two-tone
record and the main curves.

## Pins

| Pin | Function |
| --- | --- |
| inp, inn | RF input, biased inside at about 0.8 V, AC-coupled by the external match |
| outp, outn | RF output to the mixer, AC-coupled, held at 0 V DC inside |
| band1, band0 | tank code: 00 is 2.1 GHz, 01 is 1.9 GHz, 11 is 1.8 GHz, 10 is a spare near 1.97 GHz |
| lowgain | 1 selects the low-gain mode |
| vdd, vss | 1.8 V supply and ground |

Every control pin has a 200 kohm pull-down, so an open pin reads 0 and an
unconnected IP runs in the 2.1 GHz band in high gain.

## Use

| Command | What it does |
| --- | --- |
| `make typ` | the whole LNA at tt, printing gain, S11, noise figure and supply power for each mode |
| `make check` | the test suite, the layout and the model's tt fit, then `signoff run` of signoff/rasband_core.toml and signoff/rasband.toml |
| `make corners` | the ac, noise, stability, startup and mismatch benches at every corner, as a table |
| `make layout extract` | draws the core into build/layout/, extracts it, and runs the ac and noise benches at tt on the extracted netlist |
| `make layout-png` | redraws doc/rasband_core_layout.png from the built GDS |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, written to doc/crossings.rst |
| `make model` | compiles model/rasband.va with OpenVAF and fits it at every corner; the tt fit goes to build/model/rasband_tt.params |
| `make model datasheet` | the model, then doc/datasheet.md with its plots in doc/plots/ and Touchstone files of every mode in build/touchstone/ |
| `make twotone` | a two-tone run of the transistors at tt, recorded in doc/twotone.md, outside CI |
| `make test` | the test suite alone |

The set-up installs the Python packages in requirements.txt with pip. The
machine must provide ngspice 45, OpenVAF, Magic, Netgen, KLayout, the SKY130
PDK under `$PDK_ROOT` (sky130A) and `signoff`.

`signoff` is the project's sign-off command and a tool that the project needs.
It runs the benches at every corner, judges each figure against the
specification's limits in signoff/rasband.limits.toml and
signoff/rasband_core.limits.toml, checks the drawn core's DRC and LVS, and
tries the planted faults. Only a last line of SIGNOFF PASS is signed off. The
run ends in SIGNOFF OPEN while anything stands in signoff/pending, which holds
every row not yet met and every part not yet built, with its reason.

## Contents

| Path | Contents |
| --- | --- |
| spice/ | one hand-written subcircuit a cell: rasband_bias, rasband_lna, rasband_tank, rasband_atten, rasband_core, rasband_coil, rasband |
| layout/ | rasband_core.tcl, the Magic script that draws the core from the kit's device generators, and plot.py for its picture |
| benches/ | ngspice testbenches, all built on benches/fixture.spice; stress and operating are design benches run with `--schematic` |
| rasband/ | Python measurement code: raw reader, noise figure, Rollett K, compression, tables, the crossings page, the model fit and its command bench, the datasheet and its plots and Touchstone files, the two-tone record |
| tests/ | pytest suite, with its own inputs in tests/cases and planted faults in tests/faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings run, kept outside signoff/ because CI runs every configuration there |
| model/ | the Verilog-A model, its SPICE wrapper with the IP's pins, and the committed tt fit |
| doc/ | datasheet and its plots, design review, design failures, crossings, the two-tone record and the layout picture |
