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
bias, and a replica with its own cascode mirrors it into the pair at 17.5 times
its current. A servo beside the beta-multiplier raises the pair's current
with temperature, so that the noise figure stays within 0.2 dB over the
temperature range at the three process and supply pairings of the table under
Bias servo. With fast transistors at 1.62 V the spread exceeds 0.2 dB. The IP
works from 1.62 to 1.98 V and from -40 to 85 C.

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
(42 nH across the pair, 27 pF in each leg, both of Q 40) and mixer load (150
fF and 2 kohm on each output), from `signoff run signoff/rasband.toml`. That
run simulates both drawn blocks, the core and the bias, as extracted from
their layouts with a copy of Magic's deck whose MIM plane lies between
metal3 and metal4 (see Layout and extraction below), and the coils as lumped
models. Its table labels the rows "configured" for that reason. The tanks
were tuned on the extracted core, so the schematic alone peaks a few percent
high.

| Figure | Value | Bench |
| --- | --- | --- |
| High-gain voltage gain, 1.8 / 1.9 / 2.1 GHz (dB) | 16.0 / 16.6 / 17.4 | ac |
| Differential S11, 1.8 / 1.9 / 2.1 GHz (dB) | -17.7 / -19.6 / -22.2 | ac |
| Noise figure, 1.8 / 1.9 / 2.1 GHz (dB) | 2.42 / 2.42 / 2.44 | noise |
| Noise figure spread over -40, 27 and 85 C (dB) | 0.02 | noise_temperature |
| -3 dB span, 1.8 GHz band (GHz) | 1.63 to 2.14 | ac |
| -3 dB span, 1.9 GHz band (GHz) | 1.70 to 2.22 | ac |
| -3 dB span, 2.1 GHz band (GHz) | 1.84 to 2.41 | ac |
| Gain step at 2.1 GHz (dB) | 9.67 | ac |
| Lowest Rollett K, 0.1 to 10 GHz, all eight pin states | 1.30 | stability |
| Input 1 dB compression at 2.1 GHz (dBm) | -5.9 | p1db |
| Supply power (mW) | 12.3 | power |
| Pair current after a 1 ms supply ramp (mA) | 6.31 | startup |
| iref_a after a ramp at 85 C over the same at -40 C | 3.06 | servo |
| Worst gain imbalance of 30 mismatch samples, high gain (dB) | 0.22 | mismatch |
| Worst gain imbalance of 30 mismatch samples, low gain (dB) | 0.29 | mismatch |
| Spread of iref_a over 30 samples, sigma over mean | 2.1 % | iref |
| Spread of the pair current over 30 samples, sigma over mean | 4.2 % | power |

The drawn blocks pass DRC in the kit's KLayout deck and in Magic's rules and
match their schematics in LVS. Their areas come from `signoff run` of
signoff/rasband_core.toml and signoff/rasband_bias.toml.

| Block | Size (um) | Area (um²) | Row of its own |
| --- | --- | --- | --- |
| rasband_core | 165.0 by 149.2 | 24,623 | core_gain, least 12.99 dB at slow_cold |
| rasband_bias | 142.3 by 175.3 | 24,939 | bias_startup, least 72.0 uA at slow_cold |

![rasband_core layout](doc/rasband_core_layout.png)

![rasband_bias layout](doc/rasband_bias_layout.png)

## Margins

Every row of the specification at its worst of the five corners, on both
extracted blocks, from `signoff run signoff/rasband.toml`. The design also
aimed at margins of its own: at least 13 dB of gain and -10 dB of S11 at
every centre and corner, at most 3.0 dB of noise figure at every corner, and
at most 33 mW of supply power at fast_hot. With the bias drawn, and its
servo resistors listed segment by segment as drawn, the pair carries 6.31 mA
at tt after the ramp against 6.57 mA before, and the slow_cold corner now
keeps 12.94 dB and -9.83 dB, short of those two aims. The specification's
limits of 10 dB and -7 dB hold with about 3 dB of margin, and the fast_hot
power row (32.4 mW against 33 mW) leaves no room to raise the current.

| Row | Limit | Worst | Corner |
| --- | --- | --- | --- |
| Gain, 1.8 / 1.9 / 2.1 GHz | at least 10 dB | 12.94 / 13.14 / 13.53 dB | slow_cold |
| S11, 1.8 / 1.9 / 2.1 GHz | at most -7 dB | -10.57 / -10.25 / -9.83 dB | slow_cold |
| Span of the 1.8 GHz band | contains 1.8 GHz | 1.739 GHz low edge, 1.980 GHz high edge | fast_cold, slow_cold |
| Span of the 1.9 GHz band | contains 1.9 GHz | 1.803 GHz low edge, 2.066 GHz high edge | fast_cold, slow_cold |
| Span of the 2.1 GHz band | contains 2.1 GHz | 1.938 GHz low edge, 2.251 GHz high edge | fast_cold, slow_cold |
| Gain step at 2.1 GHz | 8 to 12 dB | 9.39 to 9.92 dB | fast_hot, slow_cold |
| Noise figure, 1.8 / 1.9 / 2.1 GHz | at most 4.5 dB | 2.79 / 2.80 / 2.83 dB | slow_hot, slow_hot, slow_cold |
| Noise figure spread over temperature (nf_flat) | at most 0.2 dB | 0.025 / 0.019 / 0.128 dB | tt, slow_hot, fast_hot |
| Gain imbalance, high gain, 30 samples | at most 0.5 dB | 0.22 dB at tt, 0.24 dB over the corners | fast_hot |
| Gain imbalance, low gain, 30 samples | at most 0.5 dB | 0.29 dB at tt, 0.35 dB over the corners | slow_cold |
| Input 1 dB compression | at least -20 dBm | -5.9 dBm | tt only |
| Supply power | at most 16 mW | 12.3 mW | tt only |
| Supply power at fast_hot | at most 33 mW | 32.4 mW | fast_hot |
| Rollett K | at least 1 | 1.25 | fast_hot |
| Pair current after start-up | at least 2 mA | 2.59 mA | slow_cold |
| Servo ramp ratio (servo_ramp) | at least 2.2 | 2.84 | slow_cold, slow_hot |
| Servo settling after a supply step (servo_settle) | at most 10 us | 0 us (iref_a stays within 1 %) | every corner |
| Open control pins against band 00 | at most 0.1 dB | 0.0001 dB | tt |
| core_gain, core alone | at least 10 dB | 12.99 dB | slow_cold |
| bias_startup, bias alone | at least 20 uA | 72.0 uA | slow_cold |
| Model against transistors, peak high-gain gain | at most 1 dB | 0.212 dB | slow_cold |
| Model against transistors, noise figure spread over temperature (model_nf_flat) | at most 0.1 dB | 0.089 dB | slow_cold, slow_hot |
| Model against transistors, \|S11\| at the band centres, -40 to 85 C (model_s11) | at most 0.05 | 0.034 | tt |
| Model IIP3 against a two-tone of the transistors (model_iip3) | at most 1 dB | 2.21 dB, unmet and pending (tt 0.93 dB) | slow_cold |
| IIP3 from the model (stretch) | at least -10 dBm | 2.59 dBm | slow_hot |

The population rows hold over the same 30 mismatch seeds at the corners
where each margin is least, on both extracted blocks, from the same run.
Every seed must hold unless the row bounds a statistic.

| Row | Limit | Worst seed, or statistic | Corner |
| --- | --- | --- | --- |
| Gain, each band and the lowest (main) | at least 10 dB | 12.06 dB (seed 13) | slow_cold |
| S11, each band | at most -7 dB | -8.85 dB (seed 13, 2.1 GHz) | slow_cold |
| Supply power | at most 16 mW | 13.41 mW (seed 8) | tt |
| nf_flat | at most 0.2 dB | 0.089 / 0.104 / 0.170 dB (seeds 13, 13, 23) | tt, slow_hot, fast_hot |
| iref_a, sigma over mean | at most 0.03 | 0.0207 / 0.0256 / 0.0200 | tt, slow_cold, fast_hot |
| iref_a at 85 C over -40 C, sigma over mean | at most 0.01 | 0.0075 / 0.0065 | tt, fast_hot |
| Pair current, sigma over mean | at most 0.065 | 0.0422 | tt |

The drawn extraction lists every finger as a device, so each seed draws
other numbers for each device than the schematic did. Over the same seeds
the pair current's spread first read 7.1 % with one replica unit, whose own
part is about 5.3 %, so the replica is now two units, and it reads 4.2 %
(doc/failures.rst). nf_flat, which missed on one seed at fast_hot before the
bias was drawn, now holds on every seed.

The imbalance rows of Margins run over the same seeds at every corner, in
each mode. In low gain each shunt MIM of the divider has its own switch to
vss, so the divider takes down the common mode that mismatch leaves at the
tanks as well as the differential signal. Over 100 further seeds (`signoff
sim signoff/rasband.toml mismatch --corner slow_cold --samples 100 --seed 7`)
the low-gain imbalance is at most 0.38 dB, against 0.27 dB in high gain.

At -20 dBm, the least input compression point allowed, the largest
drain-source, gate-source or gate-drain voltage of any device is 1.70 V at
tt and 1.88 V at fast_cold (cascodes) and 1.86 V at fast_hot (the
compensation switch in low gain), against 1.98 V, and every device stays
within 1.98 V up to -14.4 dBm at tt, -17.4 dBm at fast_cold and -17.1 dBm at
fast_hot. These come from the stress bench on the
schematic, which drives each mode at its own gain peak (`signoff sim
signoff/rasband.toml stress --schematic --corner tt,fast_cold,fast_hot`).

The model rows come from the model bench, which fits the Verilog-A model to
both extracted blocks at each corner and simulates the fitted model over the
same runs (`make model`, or `signoff sim signoff/rasband.toml model`). Each
half of the model carries the feedback Rf and Cb from its tank to its gate, so
it gives S11, and Rb at its drawn value. gm, Rf and the coil's resistance
follow temperature, each fitted from ac sweeps at -40, 27 and 85 C, and the
input-referred noise sits at the circuit's temperature, so the model gives
the noise figure over temperature against the 290 K source. A cubic term in
the transconductance and a cubic charge in the tank are fitted to the gain
and phase of five compression steps, beside an eighth-power clip of the tank
current. The model's own rows compare its noise figure spread, its \|S11\|
and its IIP3 with the transistors at every corner, the last against a
two-tone of the transistors at -30 dBm a tone that the fit never uses. That
row stays unmet at slow_cold and fast_hot and stands in signoff/pending, because
the transistors' single-tone gain keeps moving for about 100 ns while the
bias follows the rectified signal, which no model without memory fitted to
single tones can follow (Design failures, "The model's intercept against the
transistors' two-tone"). The model bench took 117 to 128 s a corner in
.ci/run on a clean clone of 4a68633, which took 10 min 49 s on 8 cores in
all, of which make typ took 62 s. The
datasheet, doc/datasheet.md, gives every row with its margin, the
pins and their levels at each supply, the input compression point at every
corner, the model's parameters at each corner, the noise figure, gain and
supply power against temperature at tt, slow_hot and fast_hot, the two-tone
record and the main curves.

## Bias servo

The constant-gm beta-multiplier holds the pair's gm nearly constant over
temperature, while every noise source sits at die temperature, so the noise
figure rose by 0.75 dB from -40 to 85 C at tt. The servo takes a 20 uA copy
of the constant-gm current into a group of weak-inversion units, and holds
the gate of a second group 10 % of that gate voltage lower. The share is
about 55 mV and does not grow with kT/q, so the second group's current rises
by a factor of two from -40 to 85 C on top of the constant-gm law. A second
stage passes the difference between that current and its 27 C value through
r4 to the output units' gate. Its drop scales with the constant-gm current,
so it adds slope at ff, where the larger gm leaves Rf, the coil and the match
a larger share of the noise, and little at ss. iref_b, which sets vcas,
keeps the constant-gm law, so vcas is never lower at cold than before. The
servo is a feed-forward stage, not a loop, so it has no loop gain to
stabilise.

Every device group that the law compares is eight units of 25 um² each, and
the sizes come from the sensitivity bench (`signoff sim signoff/rasband.toml
sensitivity --corner tt`), which offsets each group by one unit's spread and
reports its part of the spread of iref_a. It runs on the schematic
(`--schematic`), because the extraction renames the units. At tt it gave
1.55 % for the level and 0.66 % for the ratio of iref_a at 85 C to -40 C,
and the iref bench over 30 seeds gives 2.1 % and 0.75 % on the drawn bias.
The kit's mismatch also moves each device's mobility, which the sensitivity
bench leaves out.

| Process, supply | iref_a at -40 / 27 / 85 C (uA) | Noise figure spread (dB) | Supply power at -40 / 27 / 85 C (mW) |
| --- | --- | --- | --- |
| tt, 1.8 V | 93.2 / 173.1 / 284.8 | 0.025 | 6.86 / 12.30 / 19.80 |
| ss, 1.62 V (slow_hot) | 72.0 / 132.1 / 204.7 | 0.019 | 4.68 / 8.32 / 12.68 |
| ff, 1.98 V (fast_hot) | 126.4 / 239.1 / 405.7 | 0.128 | 10.66 / 19.56 / 32.34 |

With fast transistors at 1.62 V the spread exceeds 0.2 dB.

The currents are from the servo bench on the extracted bias block alone,
after a 1 ms ramp at each temperature (`signoff sim signoff/rasband.toml servo
--corner tt,slow_hot,fast_hot`). iref_a feeds a replica of two units, so it
is twice the current that one unit took before. The spreads are from the
noise_temperature bench in `signoff run signoff/rasband.toml`, and the powers
from the power bench run at each temperature for the datasheet (`signoff sim
signoff/rasband.toml ac power --corner tt,slow_hot,fast_hot --at
temp=-40,27,85 --samples 0`), both on the extracted blocks. doc/datasheet.md
gives the noise figure and gain at each temperature and their plot, and the
population of every sampled row. The pair draws 3.44, 6.31 and 10.30 mA at
-40, 27 and 85 C at tt (startup bench, `--at temp=-40,85`). The 27 C level
sits under that of the constant-gm bias, so that fast_hot stays under
33 mW.

## Layout and extraction

Both blocks are drawn, so every row simulates transistors as extracted from
layout, and only the coils stay lumped models. `make layout` draws the core
(layout/rasband_core.tcl) and the bias block (layout/rasband_bias.tcl) in
batch Magic from the kit's device generators, with the helpers that both
scripts share in layout/draw.tcl. It then writes into build/layout/ a copy of
the kit's Magic deck in which only the MIM plane is moved between metal3 and
metal4 in the plane order, and extracts both cells with it. The stock deck
places the MIM plane after metal5, so its extraction adds the metal4 to
metal3 overlap across every MIM beside the kit's MIM model, which already
holds the whole plate (57.6 fF on each tank node). All three configurations
sign off on the derived netlists through each cell's `extracted` key. Every
target that redraws the layout renews them, and `make layout` fails, naming
the kit path that it looked for, when the kit is missing or Magic writes no
GDS.

The bias block is drawn as clusters of unit transistors, each cluster inside
its own tap ring with a tap line between rows. The beta-multiplier's diode
units sit at the centre of its k = 4 units, the servo's reference, first
stage, second stage and output units share one array symmetric about its
centre, the pfet mirror from vp is interdigitated with its second row the
first reversed, and the servo's mirrors (m12 and m13, m18 and m5) are
common-centroid rows, all with dummies at the row ends. The long res_high_po
are kit segments in series, which the schematic lists one by one, and r1 is
one segment, because its value sets the reference current. The layout test
(tests/test_layout.py) reads each cell's extraction and requires every
matched group of transistors, found by its nets, to have its centroid on its
partner's to the 5 nm grid, for the bias's groups and for the input pair and
replica of the core. It also reads the built GDS of the bias and requires the
same of its units, found by their instance names.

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
| `make check` | the layout, then side by side the test suite, the model's tt fit and `signoff run` of signoff/rasband_core.toml and signoff/rasband_bias.toml, then `signoff run` of signoff/rasband.toml |
| `make corners` | the ac, noise, stability, startup, mismatch and power benches at every corner, as a table |
| `make layout extract` | draws both blocks into build/layout/, extracts them with the derived deck, and runs the ac and noise benches at tt on those netlists |
| `make layout-png` | redraws doc/rasband_core_layout.png and doc/rasband_bias_layout.png from the built GDS |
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
specification's limits in signoff/rasband.limits.toml,
signoff/rasband_core.limits.toml and signoff/rasband_bias.limits.toml, checks
the DRC and LVS of both drawn blocks, and
tries the planted faults. Only a last line of SIGNOFF PASS is signed off. The
run ends in SIGNOFF OPEN while anything stands in signoff/pending, which holds
every row not yet met and every part not yet built, with its reason.

## Contents

| Path | Contents |
| --- | --- |
| spice/ | one hand-written subcircuit a cell: rasband_bias, rasband_lna, rasband_tank, rasband_atten, rasband_core, rasband_coil, rasband |
| layout/ | rasband_core.tcl and rasband_bias.tcl, the Magic scripts that draw the two blocks from the kit's device generators, draw.tcl with the helpers they share, derive_deck.py and extract.tcl for the derived extraction, and plot.py for the pictures |
| benches/ | ngspice testbenches, most built on benches/fixture.spice, and the bias block's own servo, bias and iref decks; stress and operating are design benches run with `--schematic` |
| rasband/ | Python measurement code: raw reader, noise figure, Rollett K, compression, tables, the crossings page, the model fit and its command bench, the bias sensitivity bench, the datasheet and its plots and Touchstone files, the two-tone record |
| tests/ | pytest suite, with its own inputs in tests/cases and planted faults in tests/faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings run, kept outside signoff/ because CI runs every configuration there |
| model/ | the Verilog-A model, its SPICE wrapper with the IP's pins, and the committed tt fit |
| doc/ | datasheet and its plots, design review, design failures, crossings, the two-tone record and the layout pictures |
