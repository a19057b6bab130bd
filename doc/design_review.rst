Design review
=============

The plan was reviewed before circuit work by reading and hand calculation,
and a second reading added one case. Each finding below gives the failing
case, its severity, the change made in the first cut, and the run that covers
it. Figures are from the schematic, in ``signoff run signoff/rasband.toml``,
at tt unless another corner is named.

.. list-table::
   :header-rows: 1
   :widths: 6 24 10 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - R1
     - A 1.1 pF low-gain shunt gives a gain step of only 6.6 to 7.7 dB,
       because low gain also unloads the tank.
     - blocks step_2g1
     - C_LG is 1.7 pF a side, switched by one 40 um nfet across the two
       outputs.
     - ac, step_2g1: 10.35 dB (10.08 to 10.46 dB over the corners). Divider
       loss -2.77 dB in high gain and -13.03 dB in low gain.
   * - R2
     - The tank list left out the compensation capacitance and the fixed
       MIM, so every band sits low and the spans fail at the slow corners.
     - blocks span and gain rows
     - rasband_tank holds a fixed MIM, 0.236 pF a side because the two off
       band units leave 0.11 pF, and the compensation is counted in the
       tuning.
     - ac: gain peaks at 1.81, 1.915 and 2.12 GHz. Every span holds its
       centre at every corner, the closest edges being 1.88 GHz (1.8 GHz
       band, slow_cold) and 2.02 GHz (2.1 GHz band, fast_cold).
   * - R3
     - A pfet compensation switch is too weak at slow_cold and leaves too
       much capacitance when off, so the step reaches 12.9 dB.
     - blocks step_2g1
     - An nfet with its gate at vdd, whose channel follows the lowgain pin
       through res_high_po, on in high gain and off in low gain.
     - ac, low_shift_pct: the low-gain tank peak lies 0.23 % from the
       high-gain one (-0.24 to +0.64 % over the corners).
   * - R4
     - Off switches biased at 0 V conduct at the tank swing of a -15 dBm
       input, so compression starts near -16 dBm.
     - margin
     - Switch channels are held at vsw (0.49 V) through res_high_po, with a
       res_high_po in series with every gate.
     - p1db: -9.1 dBm. The -15 dBm transient of the same bench gives a peak
       gate-source voltage of +0.07 V on the off band switches and +0.04 V on
       the off low-gain switch.
   * - R5
     - A two-diode vcas leaves the iref_b pfet 0.07 V at slow_cold, so the
       pair and replica sit at different drain voltages.
     - margin
     - The replica has its own cascode at vcas, with its diode taken from
       that cascode's drain, and vcas is one gate-source drop plus 0.3 V.
     - startup: vcas 1.13 V, pfet source-drain 0.67 V, pair over replica
       current 36.5 (35 drawn). At slow_cold vcas is 1.07 V and the pfet keeps
       0.55 V.
   * - R6
     - The replica drawn twice as wide halves the pair current, yet every
       tt row still passes, so the planted fault is caught by nothing.
     - fault check
     - The committed tt fit of the model is to be compared by a rebuilt
       entry.
     - Not built, because the model does not exist yet. It is listed as
       pending.
   * - R7
     - The gain and input budgets held only at 2.1 GHz, while the 1.8 GHz
       band at slow_hot has the least coil resistance in parallel.
     - margin
     - Budgeted at the least case. The pair was widened to 280 um at 3.5 mA
       a side for noise (see the design failures), which also covers this.
     - ac at slow_hot: gm 39.9 mS a side, gain_1g8 15.9 dB, S11 -9.1 dB.
   * - R8
     - An open control pin floats and can leave both low-gain switches
       half on, losing up to 11 dB.
     - robustness
     - A res_high_po pull-down of about 190 kohm on every control pin.
     - ac, open_pins: with the three pin drivers opened, gain and S11 at 2.1
       GHz differ from band 00 in high gain by under 1e-4 dB at every
       corner.
   * - S1
     - The imbalance limit binds at every corner, but a mismatch row with
       no corners runs its 30 samples at tt alone. A higher gm/ID at
       slow_cold was estimated to raise the worst sample above 0.5 dB.
     - coverage
     - The row imbalance_corners of the project's configuration draws the
       same 30 seeds at all four corners.
     - mismatch: worst sample 0.317 dB at tt, 0.311 dB at slow_cold, 0.304 dB
       at slow_hot and 0.347 dB at fast_cold. The rise at slow_cold did not
       appear.
