# Rasband

Rasband is a differential low-noise amplifier for the 1.8, 1.9 and 2.1 GHz
cellular bands in SKY130. Each half is an nfet_01v8 common-source stage with
a cascode, loaded by an LC tank whose 6 nH coil sits outside the core. A
res_high_po resistor in series with a MIM blocking capacitor feeds each tank
node back to its own gate, so the input resistance is set near 100 ohm per
side and one external LC match serves all three bands. Two switched MIM units
retune the tanks, and a switched capacitive divider at the outputs gives a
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

All figures are from the schematic (no layout is drawn yet) at tt, 1.8 V and
27 C, with the benches' 200 ohm source, fixed match (36 nH across the pair, 27
pF in each leg, both of Q 40) and mixer load (150 fF and 2 kohm on each
output). They were made by `signoff run signoff/rasband.toml`, bench by bench
as named.

| Figure | 1.8 GHz band | 1.9 GHz band | 2.1 GHz band | Bench | View |
| --- | --- | --- | --- | --- | --- |
| Voltage gain, high gain (dB) | 19.1 | 19.6 | 20.6 | ac | schematic |
| Differential S11 (dB) | -25.7 | -28.6 | -21.5 | ac | schematic |
| Noise figure (dB) | 2.29 | 2.28 | 2.27 | noise | schematic |
| -3 dB span (GHz) | 1.62 to 2.03 | 1.71 to 2.14 | 1.90 to 2.36 | ac | schematic |

| Figure | Value | Bench | View |
| --- | --- | --- | --- |
| Gain step at 2.1 GHz | 10.3 dB | ac | schematic |
| Low-gain gain at 2.1 GHz | 10.3 dB | ac | schematic |
| Lowest Rollett K, 0.1 to 10 GHz, all eight pin states | 1.23 | stability | schematic |
| Input 1 dB compression at 2.1 GHz | -9.1 dBm | p1db | schematic |
| Supply power, the same in every mode | 13.8 mW | power | schematic |
| Pair current after a 1 ms supply ramp | 7.27 mA | startup | schematic |
| Worst gain imbalance of 30 mismatch samples | 0.32 dB | mismatch | schematic |

The figures at the other corners, and those that are not yet met or not yet
built, are listed by the sign-off run. The least gain is 15.9 dB (1.8 GHz
band at slow_hot), the worst S11 is -9.1 dB (1.8 GHz band at slow_hot) and the
worst noise figure is 2.92 dB (1.8 GHz band at slow_hot).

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

Two commands do the whole set-up on a fresh machine and then run:

| Command | What it does |
| --- | --- |
| `make typ` | the whole LNA at tt, printing gain, S11, noise figure and supply power for each mode |
| `make check` | the test suite of the measurement code, then `signoff run signoff/rasband.toml` |
| `make corners` | the ac, noise, stability, startup and mismatch benches at every corner, as a table |
| `make test` | the test suite alone |

The set-up installs the Python packages in requirements.txt with pip. The
machine must provide ngspice 45, the SKY130 PDK under `$PDK_ROOT` (sky130A) and
`signoff`.

`signoff` is the project's sign-off command and a tool that the project needs.
It runs the benches at every corner, judges each figure against the
specification's limits in signoff/rasband.limits.toml, and tries the planted
faults. Only a last line of SIGNOFF PASS is signed off. The run ends in
SIGNOFF OPEN while anything stands in signoff/pending, which holds every row
not yet met and every part not yet built, with its reason.

## Contents

| Path | Contents |
| --- | --- |
| spice/ | one hand-written subcircuit a cell: rasband_bias, rasband_lna, rasband_tank, rasband_atten (leaf cells), rasband_core, rasband_coil, rasband |
| benches/ | ngspice testbenches, all built on benches/fixture.spice |
| rasband/ | Python measurement code: raw reader, noise figure, Rollett K, compression, tables |
| tests/ | pytest suite, with its own inputs in tests/cases and planted faults in tests/faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
