Design review
=============

The plan was reviewed before circuit work by reading and hand calculation,
and a second reading added one case. The first cut was then reviewed again
with the layout, model and CI plan (cases L1 to L6), and its schematic was
tried at large inputs, supply events, many mismatch samples and crossings
(cases M1 to M4). Each finding below gives the failing case, its severity,
the change made, and the run that covers it. Cases R1 to S1 give the figures
of the first cut, from the schematic in ``signoff run signoff/rasband.toml``
at tt unless another corner is named. Cases L1 to M4 give the figures of the
drawn core, extracted, from ``signoff run`` of signoff/rasband.toml and
signoff/rasband_core.toml, except where a design bench on the schematic is
named. The drawn and modelled design was then measured again at its limits,
over temperature and as a new user meets it (cases N1 to N6), and the plan
for the bias servo, the fifth corner and the derived extraction was read
(cases T1 to T5). Cases N1 to T5 give the figures of the core extracted with
the derived deck and the servo, from ``signoff run`` of both configurations
at all five corners, unless another run is named. The design with the servo
was then run over 30 mismatch seeds (cases P1 to P8), and the plan for the
population, the resized servo, the drawn bias and the model was read again
(cases Q1 to Q5). Cases P1 to Q5 give the figures of the resized servo, with
the core extracted with the derived deck and the bias as its schematic, from
``signoff run signoff/rasband.toml`` unless another run is named. The bias was
then drawn, which closes T3 and changes the figures of Q1 and Q3, given
there from ``signoff run`` of all three configurations with both blocks
extracted. The model then gained its feedback and temperature terms, which
closes Q5 and makes the change of P6, with figures from the model bench on
both extracted blocks.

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
     - A rebuilt entry compares the committed tt fit of the model,
       model/rasband_tt.params, with a fresh one, and fault B refits at tt
       after redrawing the layout.
     - In a patched copy, ``signoff sim signoff/rasband.toml model ac
       --corner tt`` fitted gm 25.5 mS against the committed 40.1 mS, while
       every ac row at tt was still met (least gain 12.94 dB, 1.8 GHz band).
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
   * - L1
     - Once the core is drawn, every bench simulates the flat extraction,
       whose devices are renamed and whose inner nets are flattened, so the
       probes of the ac, startup and p1db benches inside the core raise
       ngspice errors and void their rows.
     - blocks most rows
     - Rows take their figures from pins and from devices outside the core.
       The startup row reads the pair current from the coils' branch
       currents. The pair's gm, vcas and the switch voltages moved to the
       design benches operating and stress, run with ``--schematic``.
     - ``signoff run signoff/rasband.toml`` on the extracted core: every row
       has a figure at every corner. startup 7.26 mA at tt, 4.71 mA at
       slow_cold.
   * - L2
     - core_gain can never pass in a configuration of kind analog while its
       bench holds the undrawn bias as a listed cell.
     - blocks core_gain
     - signoff/rasband_core.toml lists rasband_core alone, and the fixture
       includes the bias schematic itself.
     - ``signoff run signoff/rasband_core.toml``: SIGNOFF PASS, core_gain
       16.90 dB at tt and 14.59 dB at slow_hot.
   * - L3
     - Four MIM pairs had their plates reversed on the n side, so a mirrored
       layout fails LVS and one side's tank carries more bottom-plate
       capacitance.
     - blocks LVS, costs imbalance
     - Every MIM pair is symmetric, with the bottom plate on the switch side
       of the band units, the compensation and C_LG. The layout script's MIM
       table gives each plate's net, and the schematic lists the top plate
       first in the same order.
     - LVS matches. Imbalance 0.21 dB at tt and 0.24 dB over the corners,
       30 samples each.
   * - L4
     - One parallel RLC tank can neither follow the bands' peak gains nor be
       fitted to a single minimum.
     - blocks model_gain
     - The model's coil is its series L (6 nH, held) and R, with a
       capacitance and a conductance for each band. A parameter that the
       fit holds at its bound is set to the bound itself, and every fit is
       repeated from a start moved by 10 %, which must give the same file.
     - ``make model`` (``signoff sim signoff/rasband.toml model``, extracted
       core): gain_error_db 0.099 dB at tt, 0.087 dB at slow_cold, 0.164 dB
       at slow_hot and 0.077 dB at fast_cold. The moved start gave the same
       rounded parameters at every corner, and the tt run rewrote
       model/rasband_tt.params unchanged.
   * - L5
     - Faults B and C are not caught as planned, because a schematic patch
       changes nothing once the core is drawn and LVS is no check of kind
       models.
     - fault check
     - Fault C swaps the drains alone of one crossed pair of input-pair
       units in the layout script, as a fault of signoff/rasband_core.toml
       with fails = "lvs" and a build that redraws the layout. Fault B adds
       a second replica unit to the pair's row in the layout script and
       doubles the schematic's replica, with fails = "rebuilt" and the build
       ``make model-tt``, which redraws the layout and refits at tt.
     - ``signoff run signoff/rasband_core.toml``: fault C caught by LVS.
       Fault A is still caught by the startup row on the extracted core.
       The patched layout of fault B passes LVS against its patched
       schematic (``signoff run signoff/rasband_core.toml --only lvs`` in a
       patched copy).
   * - L6
     - The start-up bench's 10 ns step over a 1 ms ramp would take minutes a
       corner on the extracted core.
     - CI time
     - The step limit is 1 us, set by the bias loop. The 2 GHz tanks are not
       resolved and need not be.
     - startup runs in 11 s at tt on the extracted core, extraction
       included. The whole ``signoff run`` of signoff/rasband.toml took 3 min
       11 s on 8 cores, and that of signoff/rasband_core.toml 25 s.
   * - M1
     - The compensation switch in low gain had its gate and channel both at
       vdd, so a -15 dBm input put its gate 0.53 V above its channel.
     - blocks low gain at strong signals
     - The gate sits at 0.72 vdd from a res_high_po divider in
       rasband_atten, and the switch is widened to 112 um for Q 37 at
       slow_cold. Its MIMs grew to 12.3 um to keep the low-gain tank on the
       high-gain one.
     - stress, on the schematic, each mode driven at its own gain peak
       because the schematic's tanks peak 6 to 9 % above the extracted
       ones: worst off-switch gate over channel at -15 dBm +0.049 V at tt
       and +0.005 V at fast_cold, both on the compensation switch in low
       gain in the 2.1 GHz band, far below its threshold. Low-gain peak
       within 1.0 % of the high-gain tank at every corner (ac, extracted).
   * - M2
     - The cascodes reached 2.18 V at tt and 2.41 V at fast_cold at -15 dBm,
       above the 1.98 V highest supply.
     - reliability
     - Gain was traded for swing. A 3 kohm res_high_po across the tanks
       lowers the tank resistance, and vcas rose by 0.1 V so the pair keeps
       0.36 V at tt and the cascodes less.
     - stress at -20 dBm, schematic, each mode at its gain peak: largest
       device voltage 1.73 V at tt and 1.95 V at fast_cold, both on the
       cascodes. The largest input that keeps every device within 1.98 V is
       -15.0 dBm at tt and -19.2 dBm at fast_cold (low gain, 2.1 GHz band).
       The gain is 14.59 dB at worst (1.8 GHz band, slow_hot, extracted).
   * - M3
     - S11 followed the tank over the capacitance corners and reached -9.1
       dB (1.8 GHz band, slow_hot) and -9.4 dB (2.1 GHz band, fast_cold).
     - S11 margin
     - The tank load lowers the tank Q, Rf fell to about 1.2 kohm, and the
       external match's shunt coil rose from 36 to 45 nH, chosen against all
       twelve band and corner cases on the schematic. The match was not
       changed after extraction.
     - ac, extracted: worst S11 -10.14 dB (2.1 GHz band, fast_cold), with
       the noise figure at most 2.97 dB (slow_hot) and the gain at least
       14.59 dB.
   * - M4
     - The fixture's pin sources rose from 0 V at t = 0, so a transient in a
       mode with a high pin read a state still settling.
     - measurement
     - Pin sources hold their level from t = 0. No bench tests a change of
       mode.
     - stress, whose low-gain runs start settled from the operating point.
   * - N1
     - Magic's stock deck counts every MIM's plate capacitance twice, 57.6
       fF on each tank node, which held the tanks 1.1 to 1.8 % below
       silicon and left S11 at -9.43 dB at fast_cold once removed.
     - tank tuning
     - ``make layout`` derives a deck with the MIM plane between metal3 and
       metal4 and extracts the core with it. Both configurations sign off
       on that netlist. The fixed tank MIM (8.3 um), the band units (11.45
       and 8.73 um) and the match (42 nH, 27 pF) were chosen again on it
       against every band and corner case. The failure note is corrected.
     - The derived netlist holds 1058 of Magic's 1650 fF (signoff's pex
       check). ac: worst S11 -10.79 dB (1.8 GHz band, fast_cold), every span
       holds its centre, least gain 13.72 dB.
   * - N2
     - With PDK_ROOT pointing nowhere, ``make layout`` exited 0 without a
       GDS and later targets reported a missing GDS.
     - bad input
     - The layout target checks for the kit's rc file and for the GDS that
       Magic writes, and names the kit path in its message.
     - tests/test_layout.py runs the target against an empty folder and
       against a kit folder with an empty rc file. Both fail with the path.
   * - N3
     - The Touchstone files are the bare LNA, while the datasheet quoted K
       with the mixer load.
     - views
     - Every file states the output load that it holds and how to add the
       mixer load back, and the datasheet gives the bare two-port's K
       beside the loaded one.
     - tests/test_views.py reads a written file back with scikit-rf and
       reproduces the loaded run within 1e-5 once the load is added.
   * - N4
     - ``make twotone`` run before any sign-off run wrote "not available"
       for the model's IIP3, and the datasheet copied it.
     - views
     - The record takes the model's IIP3 from the model's own run, which
       the target makes first where none is left. The datasheet quotes the
       model run itself.
     - tests/test_twotone.py and tests/test_datasheet.py.
   * - N5
     - Two refusals of the raw reader named no file, and a cut inside a
       header line read as a bad header line.
     - bad input
     - Every refusal names the file, the plot and the vector. NaN, infinite
       and negative noise densities are refused where they are read.
     - tests/test_raw.py: a NaN frequency, a negative density and cuts
       inside header, variable and title lines.
   * - N6
     - ``make corners`` printed a power column of n/a.
     - views
     - The power bench runs at every corner in ``make corners``, and the
       table fails on any missing figure.
     - tests/test_table.py.
   * - T1
     - The derived netlist would be written only by ``make extract``, so a
       clean clone and every fault build would meet no netlist or an old
       one.
     - blocks every core row
     - The netlist is a file target of ``make layout``, renewed whenever
       the layout is redrawn, fault builds included.
     - .ci/run on a clean clone, and fault B, whose build ``make model-tt``
       redraws and extracts.
   * - T2
     - The derived netlist might hold under half of Magic's capacitance,
       which signoff refuses.
     - blocks every core row
     - Measured before the switch: 1057.6 of 1648.1 fF on the landed core
       (64 %), so the derived netlist signs off.
     - ``signoff run signoff/rasband_core.toml``: pex 1058 fF, DRC and LVS
       clean, core_gain met at every corner.
   * - T3
     - Once the bias is drawn, a patch to its schematic alone changes
       nothing that is simulated, so faults A and the servo fault would be
       caught by nothing.
     - fault check
     - Both patches change layout/rasband_bias.tcl as well as the
       schematic, and each fault's build is ``make layout``, which redraws
       and extracts both blocks in the patched copy.
     - The faults check of ``signoff run signoff/rasband.toml`` with both
       blocks drawn: fault A caught by startup, the servo fault by nf_flat
       and by servo_ramp, all five faults caught.
   * - T4
     - Nothing showed the servo's dynamics or that its leg starts after a
       real ramp.
     - coverage
     - Rows servo_ramp and servo_settle at all five corners, from the servo
       bench on the bias block. The servo is feed-forward, not a loop, so
       it has no phase margin row.
     - servo_ramp 2.67 at worst (slow_cold, slow_hot), servo_settle 0.09 us
       at worst (slow_cold). Under the planted servo fault servo_ramp falls
       to about 1.5 and nf_flat fails.
   * - T5
     - ``reset`` drops a temperature set before it, so a slip in the
       noise_temperature bench would run every analysis at one temperature
       and pass nf_flat.
     - coverage
     - The temperature is set after every reset, and the post script reads
       each analysis's temperature from the log and fails unless it is
       exactly -40, 27 or 85 C.
     - nf_flat 0.087, 0.118 and 0.180 dB at tt, slow_hot and fast_hot. The
       planted slip (option before reset) is caught by the bench's own run
       at tt. tests/test_post.py runs a 3 dB pad at the three temperatures
       and the slip.
   * - P1
     - The servo multiplied mismatch sixfold: iref_a spread 61 to 117 uA
       over 30 seeds at tt (sigma 13 % of its mean).
     - blocks every population row
     - The law is set across a 55 mV share of the reference's gate voltage,
       the second stage's gain is cut to about one, every compared group is
       eight 25 um2 units, the output mirror runs in strong inversion, and
       the beta-multiplier's diode, K units and r1 have four times their
       area.
     - iref_level: sigma/mean 0.0193, 0.0217 and 0.0201 at tt, slow_cold
       and fast_hot. The sensitivity bench (``signoff sim
       signoff/rasband.toml sensitivity --corner tt``) gives 1.55 % by root
       sum of the device groups, the largest being m14 (0.69 %) and m4
       (0.61 %).
   * - P2
     - One seed in 30 missed the main row and S11 at slow_cold (9.93 dB,
       -6.73 dB at 2.1 GHz).
     - binding rows
     - The servo's resizing (P1).
     - main_population, gain and S11 population rows at slow_cold and
       fast_cold: least gain 12.05 dB and worst S11 -8.67 dB, both seed 12
       at slow_cold.
   * - P3
     - The supply power missed 16 mW on one seed in 30 at tt.
     - binding row
     - The servo's resizing (P1), with the 27 C level at 90 uA.
     - power_population: 14.52 mW at worst (seed 5), 12.62 mW nominal. The
       datasheet gives the 30 seeds at fast_hot.
   * - P4
     - nf_flat missed 0.2 dB on 9 seeds in 30 at fast_hot.
     - binding row
     - The second stage steepens the law at ff, where the constant-gm
       current is largest, so the nominal die reads 0.156 dB at fast_hot.
     - nf_flat_population: 0.112 dB at tt and 0.185 dB at slow_hot on the
       worst seed, but 0.2105 dB on seed 5 at fast_hot, which stands unmet
       in signoff/pending. The seeds' spread follows the pair current that
       the replica sets (Q1), and three laws left the worst seed at 0.21 dB.
       With both blocks drawn and two replica units, the worst seeds read
       0.088, 0.109 and 0.171 dB at tt, slow_hot and fast_hot (nominal
       0.128 dB at fast_hot), and the row is met.
   * - P5
     - The two-tone record described an earlier design.
     - views
     - The record is run again after the servo's resizing and names the
       netlists it ran on.
     - ``make twotone``, doc/twotone.md.
   * - P6
     - The model's cubic is fitted where the pair clips, so its intercept
       sits 2.6 dB below the transistors'.
     - model
     - The cubic and a tank cubic are fitted to the gain and phase of the
       compression steps beside an eighth-power clip of the tank current,
       which adds nothing to the cubic. The row model_iip3 compares the
       model with a two-tone of the transistors at -30 dBm. It stays unmet
       at tt (1.03 dB) and slow_cold (2.06 dB), because the transistors'
       own steps and two-tone differ by the bias's memory (Design failures).
     - Model bench, row model_iip3; pending.
   * - P7
     - The compression bench gave no figure at fast_cold, whose gain fell
       only 0.68 dB by -4 dBm.
     - views
     - The five steps reach 0 dBm (-30, -10, -6, -3 and 0 dBm), and the
       point is interpolated with the gain loss taken as linear in input
       power.
     - p1db at every corner in the datasheet run. tests/test_compression.py
       holds a cubic that compresses only between the last two steps.
   * - P8
     - The lowgain pin had to sit within 50 mV of a 1.62 V supply, and the
       datasheet asked for 1.70 V.
     - pins
     - The datasheet gives each pin's levels at each supply, in volts and as
       a fraction of it, and says where a level does not settle. The
       switch itself belongs to the later modes work.
     - levels bench at all five corners in the datasheet run.
   * - Q1
     - A pair-current budget of 4 % cannot hold beside the fast_hot power
       row, because the replica alone gives 5.3 %.
     - budgets
     - The budget is the root sum, 6.5 %. Once the bias was drawn the
       seeds drew other numbers for every device and the figure read
       0.0713, so the replica is now two units, with iref_a doubled
       (about 0.4 mW at fast_hot).
     - pair_current: sigma/mean 0.0577 at tt with the bias as its
       schematic, 0.0491 with both blocks drawn and two replica units.
   * - Q2
     - nf_flat on every seed has no margin at fast_hot, and no budget
       bounded the law's slope.
     - budgets
     - A budget of 1 % sigma on the ratio of iref_a at 85 C to -40 C.
     - iref_ratio: 0.0061 at tt and 0.0059 at fast_hot, so the ratio holds.
       With the bias drawn they read 0.0075 and 0.0065, and
       nf_flat_population is met (P4).
   * - Q3
     - Area alone meets the iref_a budget only at about 50 times the
       servo's area.
     - budgets, layout
     - The law is set across a share of a gate voltage, the groups are
       sized from the sensitivity bench, and the servo has about 1,500 um2
       of gate area. The drawn bias puts each matched group about its
       partner's centre, and tests/test_layout.py reads both extractions
       and the bias's GDS and requires the centroids to coincide to the
       5 nm grid.
     - iref_level (P1), the sensitivity bench, and the layout test.
   * - Q4
     - The population as first planned does not fit in CI.
     - budgets
     - The iref figures come from a one-copy deck at three temperatures and
       the pair current from the power bench.
     - .ci/run on a clean clone with an empty HOME: 8 min 11 s on 8 cores,
       of which the population's 30 seeds took ac 40 s (60 runs), iref 22 s
       (90), noise_temperature 64 s (90) and power 100 s (30) of wall time.
       With both blocks drawn, the same on a clean clone of da78ade took
       11 min 41 s, the models configuration's spec 333 s and its faults
       232 s, after the power bench's step went from 10 to 100 ns and the
       bias bench's from 10 ns to 1 us, each with the same figures to six
       digits. With the model's sweeps at three temperatures and the
       transistors' two-tone, it took 11 min 7 s, the spec 446 s with the
       model bench at 144 to 158 s a corner, and the faults 107 s, after
       the servo bench's settling step went from 20 to 100 ns and its
       ramps' from 100 ns to 1 us, with the same row figures to six digits.
   * - Q5
     - The model's intercept row could not fail, and its input resistance
       could not be fitted.
     - model
     - Fixed. Rf and Cb are explicit, Rb is held at its drawn 9.93 kohm,
       and model_iip3 compares with a two-tone of the transistors that the
       fit never uses.
     - Model bench, rows model_s11 and model_iip3; the fit's tests.
   * - W1
     - Fast transistors at 1.62 V with low resistors and capacitors spread
       the noise figure by 0.39 dB over temperature.
     - documents
     - The 0.2 dB claim names the three pairings measured.
     - None; no row binds that pairing.
   * - W2
     - One switch between the shunt MIMs divided the differential signal
       alone, so low-gain imbalance reached 0.85 dB.
     - blocks imbalance_lowgain
     - Each shunt MIM has its own switch to vss.
     - mismatch: 0.35 dB, slow_cold.
   * - U1
     - make typ exits 2 on a clean clone, because the table writer takes a
       statistic's location for a corner.
     - views
     - A statistic's location names no corner, and .ci/run runs make typ.
     - make typ in .ci/run; tests/test_table.py.
