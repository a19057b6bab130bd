Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and
the change that removed it. Figures are from the schematic, in the runs named.
The first two were found while rasband_bias was still being built, so those
runs fed iref_a and iref_b from ideal 100 uA sources, and the first also used
a simplified tank.

Noise figure above the limit at slow_hot
----------------------------------------

With the planned pair (200 um of 4 um fingers at 2.5 mA, gm 33 mS a side) and
Rf of 1 kohm, ``signoff sim`` of the noise bench gave 3.8 dB at tt and 4.52 dB
at slow_hot in the 1.8 GHz band, against the 4.5 dB limit. The noise
contributions at 2.1 GHz showed the drain noise of the two input devices as
80 % of the added noise, and Rf as another 10 %.

The pair was widened to 280 um and the mirror ratio raised from 25 to 35, so
the pair runs at 3.5 mA a side for gm of 47 mS at tt. Rf was raised to about
1.4 kohm to keep the input resistance. The same bench then gave 2.8 dB at tt
and 3.4 dB at slow_hot, still with the 4 pF and 20 nH match.

S11 above the limit at slow_hot
-------------------------------

The first external match (20 nH shunt, 4 pF series) was chosen for tt alone.
The ac bench at slow_hot gave -6.4 dB in the 1.8 GHz band, against -7 dB. The
pair's input impedance at each band centre spreads from 85 to 326 ohm
(differential) over the corners, because the loop gain through the tank moves
with gm, the coil's Q and the tank's shift at the capacitance corners.

The match was chosen again against the worst case of all twelve band and
corner cases, which gave 36 nH across the pair and 27 pF in each leg. The ac
bench then gave -9.6 dB as the worst S11 (1.8 GHz band at slow_hot and 2.1 GHz
band at fast_cold), and the noise figure fell to 2.3 dB at tt and 2.8 dB at
slow_hot, because the source seen by the pair moved closer to its noise
optimum.

Off band units heavier than budgeted
------------------------------------

The tank budget gave the switched bank 0.06 pF a side when off. In the tank
bench (``signoff sim`` of benches/tank.spice at tt) the band0 and band1
switches, sized for Q of at least 30 at slow_cold, leave 68 fF and 43 fF a
side through their MIMs. With the planned 0.30 pF fixed MIM the tank would
carry 0.05 pF a side more than budgeted, which by calculation lowers every
band by about 2.5 %. The fixed MIM was cut to 0.236 pF a side and the unit MIMs were
raised to 0.283 and 0.179 pF, so that each unit still adds 0.21 and 0.13 pF
when on. The tank bench then put the three bands at 2.099, 1.899 and 1.799
GHz, with the bench's 0.15 pF stand-in for the pair's drain.

Compensation switch too weak with its gate below vdd
----------------------------------------------------

The compensation switch first had its gate at vdd, so in low gain its gate
and channel both sat at the supply and the tank swing of a -15 dBm input
turned it on. Moving the gate to 0.78 vdd with a res_high_po divider cut its
drive in high gain, and the tank bench gave a switch Q of 27 at slow_cold with
the 64 um device, against 40 before. The stress bench then showed the gate
still 0.15 V above the channel at tt in the 2.1 GHz band in low gain.

The gate now sits at 0.72 vdd and the switch is 112 um wide, which gives Q of
37 at slow_cold and 29 at slow_hot (tank bench). Its off state leaves more
capacitance, so the compensation MIMs were raised from 11.96 to 12.3 um, which
puts the low-gain tank within 0.5 % of the high-gain one at tt and the slow
corners and 0.6 % at fast_cold (ac bench).

Tank load alone made S11 worse at slow_hot
------------------------------------------

A 3 kohm res_high_po across the tanks lowers the tank Q, so the input moves
less as the tank shifts over the capacitance corners, and fast_cold improved
from -9.4 to -12.1 dB in the 2.1 GHz band. With Rf unchanged at 1.35 kohm the
input resistance rose, and S11 in the 1.8 GHz band at slow_hot fell from -9.1
to -8.8 dB (ac bench, ``signoff sim`` over the four corners). Rf was cut to
about 1.2 kohm and the shunt coil of the external match raised from 36 to 45
nH, chosen against the twelve band and corner cases, which gave -10.1 dB as
the worst S11.

Gain imbalance rose with the shorter Rf
---------------------------------------

The shorter Rf, drawn 1 um wide and 2.5 um long, raised the worst of the 30
mismatch samples from 0.32 to 0.40 dB at tt and to 0.43 dB at fast_cold
(mismatch bench), because Rf's mismatch sets most of the imbalance. Rf was then
2 um wide and 6.1 um long for the same resistance, and the worst sample fell
to 0.16 dB at tt and 0.17 dB over the four corners.

Extracted tanks about 7 % low
-----------------------------

The first extraction of the drawn core put the 2.1 GHz band's peak at 1.955
GHz at tt (ac bench, ``signoff sim`` on the extracted core), and core_gain
fell to 12.9 dB at slow_hot. Each tank node carried about 118 fF of extracted
capacitance against the schematic's 50 fF estimate.

The top-level estimate of the core's wiring was cut to the routing outside
the core (20 fF on each tank node), and the fixed tank MIM was retuned from
10.7 to 7.6 um a side, which put the three bands' peaks at 1.83, 1.92 and 2.10
GHz at tt on Magic's netlist. The external match was not changed then.

MIM plates counted twice by the extraction
------------------------------------------

Magic's stock deck places the MIM plane after metal5 in its plane order, so
the extraction adds the metal4 to metal3 overlap across every MIM in
parallel with the kit's MIM model, which already holds the whole plate. On
the landed core Magic's netlist carried 112.9 fF on tankp and 112.7 fF on
tankn, against 55.3 and 55.1 fF from a deck with the MIM plane moved between
metal3 and metal4, so 57.6 fF a node was counted twice (about 2.4 to 3.1 %
of the tank at tt). An earlier version of this note put it at 67 fF, 7 % and
3 %, which overstated it. Without the double count the ac bench put the peaks
1.1 to 1.8 % higher over the corners (1.86, 1.95 and 2.125 GHz at tt), and
S11 at fast_cold fell from -10.14 to -9.43 dB in the 2.1 GHz band, because
the match had been chosen against the double-counted tank.

``make layout`` now derives that deck into build/ and extracts the core with
it, and both configurations sign off on that netlist, which holds 1059 of
Magic's 1650 fF. The fixed tank MIM (9.01 um a side, 0.17 pF), the band0
unit (11.45 um) and the band1 unit (8.73 um) were retuned on it, with the
bands drawn slightly together, and the shunt match inductor was cut from 45
to 32 nH. Restoring the landed peaks alone left S11 at -10.07 dB at
fast_cold, while the closer bands balance fast_cold against slow_hot at
about -11.5 dB (ac bench at every corner, derived netlist).

Resistor widths outside the kit's set
-------------------------------------

Rf (2 um), the tank load and the vcas resistor (1 um) were first drawn with
the kit's 0.35 um res_high_po generator and its width limit lifted. DRC and
LVS passed, but the kit characterises res_high_po only at its own widths.
Rf and the tank load moved to 1.41 um and the vcas resistor to 0.35 um, each
at the same resistance. A 2.85 um Rf of the same value was 9.2 um long and
its lower end landed on the input's metal4, which LVS reported as an open
feedback node. The narrower Rf raised the worst mismatch sample from 0.16 to
0.21 dB at tt and to 0.24 dB over the four corners (``signoff run
signoff/rasband.toml``, extracted), against 0.5 dB.

Model fit that moved with its start
-----------------------------------

The first fit of the model at tt, in ``signoff sim signoff/rasband.toml
model --corner tt``, failed its own check that a start moved by 10 % gives
the same rounded file. The conductance of the 1.8 GHz band wanted to be
negative, so the solver left it a hair above its lower bound of zero, at
1.5e-28 S from one start and 1.5e-25 S from the other, and the two values
round differently.

A parameter that the solver reports as held by its bound is now set to the
bound itself. The same run then gave identical files from both starts at
every corner, with g_1g8 at 0 at tt.

The first layout of fault B floated part of the pair
----------------------------------------------------

The first patch for fault B put the second replica unit one pair unit away
from the first. Its gap in the vss band then cut a short piece of the band
between the two gaps, with no metal3 drop to the guard ring, so the sources
of three fingers floated. ``signoff run signoff/rasband_core.toml --only
lvs`` on a patched copy reported two unmatched nets of three source and
drain terminals each.

The second unit now sits six units from the first, so each piece of the vss
band keeps one of the drops at 3 um pitch, and the two rd islands join on
metal3 at the height of the pair. The patched copy then passed LVS.

The model's compression point fell outside the steps
----------------------------------------------------

Under fault B the refitted model compressed by only 0.95 dB at -4 dBm, the
strongest of the five steps, so its 1 dB point could not be found and the
model bench exited non-zero after it had written the fit. The bench now
prints the gain lost at the strongest step for the transistors and the
model (compression_db and model_compression_db), which every fit has, and
the p1db bench keeps the compression row.

The stress bench drove the schematic off its tank peak
------------------------------------------------------

The fixed tank MIM was retuned on the extracted core, so the schematic alone
peaked 6 to 9 % above the band centres (3 to 7 % after the retune on the
derived extraction), and the stress bench, which must run
on the schematic to name the devices inside the core, saw a smaller swing
at the band centre than the extracted core does. Its figures had been taken
from a variant with the first cut's fixed MIM.

The bench now finds each mode's gain peak with an ac sweep and drives every
transient of that mode there. ``signoff sim signoff/rasband.toml stress
--schematic`` then gave 1.73 V at tt and 1.95 V at fast_cold at -20 dBm,
against 1.71 V and 1.92 V at the band centres.

A single servo stage bent the law and followed the process
----------------------------------------------------------

The first servo took a weak-inversion stage whose gate sat a fixed fraction
of a gate-source voltage below the reference and fed a constant-gm current
in beside it. Its iref_a came out about 4 % concave against the law, and at
27 C it sat 17 % low at ss and 20 % high at ff, because the divider's current
scales as 1/R while the constant-gm current scales as 1/(mu R^2). A second
stage whose two balancing currents both come from the servo's own reference
now cancels at 27 C at every process (servo bench, schematic of the bias).

Servo current that followed the supply
--------------------------------------

Without cascodes, iref_a moved by 33 % between 1.62 and 1.98 V, because the
weak-inversion drains followed the supply and the second stage amplified
their mismatch. Every servo unit now has a cascode gated from vn, and iref_a
moves by 7 % over the supply range at tt. The first stage's divider also
drew a 1/R current out of the reference diode, worth 2 % of the level at ss
and ff, so it now returns that current into the reference's cascode node.

Start-up fault no longer caught at fast_hot
-------------------------------------------

When the old iref_a pfet left the mirror's gate node vp, vp lost a quarter
of its capacitance to vdd, and under the planted start-up fault the loop
switched itself on at fast_hot (18.6 mA in the startup bench). A 1.8 pF MIM
from vp to vdd restores the coupling, and the patched copy then stayed below
3e-4 mA at every corner.

Noise figure still rising with temperature under the planned law
-----------------------------------------------------------------

With iref_a within 2.6 % of 7.3 mA (T / 300 K)^2.3 at tt, the
noise_temperature bench on the extracted core gave a spread of 0.195 dB at
tt, 0.242 dB at slow_hot and 0.260 dB at fast_hot, against the 0.2 dB of
nf_flat. In every case the figure still rose with temperature, most at ff,
where the larger gm leaves Rf, the coil and the match a larger share of the
noise. The hot end could not take more current, because fast_hot drew 32.4
mW against its 33 mW limit. The servo's slope resistor r4 was raised from 60
to 72 um, which cuts the cold current more than it adds hot, and m18 sets
the 27 C level 5 % under the constant-gm bias. The same bench then gave
0.089, 0.119 and 0.179 dB, with 13.2 mW at tt and 32.7 mW at fast_hot (power
bench).

Servo that multiplied mismatch
------------------------------

Over 30 seeds at tt the first servo spread iref_a from 61 to 117 uA (sigma
13 % of its mean), against 2.1 % for the constant-gm bias, and one seed in
30 missed the main row, S11 and the supply power. Its first stage set the law
across a share of only 5 mV, and the second stage turned that into the gate
offset of the output by a gain of about seven, so every millivolt of offset
between the 20 um2 units moved iref_a by about 20 %. Its output diode also
ran in weak inversion at a few microamps. The share is now 10 % of the
reference's gate voltage (about 55 mV), which sets most of the law alone,
the second stage adds only the part whose slope must differ between ss and
ff, every compared group is eight 25 um2 units, the output mirror runs at
0.3 V of overdrive, and the beta-multiplier's diode, K = 4 units and r1 have
four times their area. The iref bench over 30 seeds then gave sigma 1.9 %,
2.1 % and 2.0 % at tt, slow_cold and fast_hot (schematic of the bias).

A law that was steeper at ss than at ff
---------------------------------------

A one-stage servo with its law set by a share of a gate voltage met the
mismatch budget, but the share and the weak-inversion slope both come out
larger at ss, so the ratio of iref_a at 85 C to -40 C was 3.08 at ss and
2.85 at ff. With fast_hot at its power limit, nf_flat read 0.235 dB at
fast_hot, while ss already lost 0.45 dB of gain at slow_cold. The second
stage was kept for the part of the slope that must grow with the
constant-gm current, and its resistor r4 was cut from 72 to 12.5 um, so it
adds about a third of the slope and multiplies mismatch by about one.

Null units of another length
----------------------------

Drawing the second stage's null units at l = 2 um for four times the area,
beside l = 1 um reference units, moved their weak-inversion current by far
more than the mismatch they saved, and iref_a fell from 88 to 44 uA at tt.
Every group that is compared with another now has the same unit length.

Ringing that read as an unsettled current
-----------------------------------------

The iref deck first flagged iref_a as unsettled by 0.2 % at every
temperature, with a 20 ns period. The same deck with a 1 ns step, or with
gear integration at 10 ns, settled within 0.01 %, so the ringing was
trapezoidal integration on the servo's high-impedance nodes. The deck uses
gear integration.

nf_flat on every seed at fast_hot
---------------------------------

Over 30 seeds, nf_flat at fast_hot reached 0.2105 dB on seed 5 against
0.2 dB, with the nominal die at 0.156 dB. The seeds' spread follows the pair
current (correlation 0.96 with the pair current at tt), and seed 5 has the
most pair current (7.62 against 6.60 mA), which the replica's mismatch in
the drawn core sets, not the servo, whose ratio of iref_a varies by 0.6 %. A
steeper law (0.119 dB nominal) widened the seeds' spread and left the worst
at 0.213 dB, and 0.7 % more current at fast_hot left it at 0.211 dB while
drawing 33.001 mW. The row stands unmet in signoff/pending.

A MIM plate strip that carries metal4
-------------------------------------

The first drawing of rasband_bias ran the top plate of xc1 east on metal4
across the bottom plate's contact strip, which the kit's MIM generator
covers with metal4 too. LVS found vp shorted to vdd, with the MIM's plates
on one net. The top plate now leaves to the north, clear of the strip.

A dummy's gate carried across the row
-------------------------------------

A dummy unit joined its gate bar to the nearer side of its tap ring. In the
middle of the pfet output row, and later at the east end of the m12 and m13
row, which is shorter than its cluster, that bar crossed the gate bars of
the units beside it, so LVS found d1 and do on vdd. A dummy now joins the
ring at its own end of the row, and rows keep dummies at their ends only.

Rows too long for the latch-up rules
------------------------------------

With a tap ring around each cluster alone, the middle units of the servo
array and of the pfet mirror lay more than 15 um from a tap, and Magic's
rules LU.2 and LU.3 failed at 85 places. Every cluster now has a tap line
between each pair of rows.

A 10 ns step on the extracted bias
----------------------------------

The bias bench's 1 ms ramp at a 10 ns step took nine minutes a corner on
the extracted bias, against two on its schematic, because the block grew
from about 75 devices to 218 fingers and 220 capacitors. A 1 us step, which
the startup bench already uses for the same loop, gave the same figures to
six digits in 15 s.

The pair current's spread after the bias was drawn
--------------------------------------------------

With the bias drawn, its extraction lists every finger as a device, so each
of the 30 seeds draws a different mismatch for every device than the
schematic did. The pair current's sigma over the seeds rose from 5.77 % to
7.13 % against its 6.5 % row, while iref_a's level went from 1.9 % to 2.3 %.
The design's own figure had not moved: one replica unit of 1.2 um2 gives
about 5.3 % by itself, and a 30-seed sigma has a standard error of about
13 %, so the row had never had margin beyond the sampling. The replica is
now two units of 8 um, 3.5 units either side of a dummy unit at the centre
of the pair's row (35 units of each input can share a centre only with an
odd unit count), with iref_a, its output mirror and the replica's cascode
doubled. That costs about 0.4 mW at fast_hot.

The model's input fitted through the gates' voltage
----------------------------------------------------

With Rf and Cb in the model, the first fit matched the ratio of the gates'
voltage to the match input's, as the model had done for its fitted input
resistance. The series capacitors of the match are a few ohms against the
pair's input, so that ratio is 0.985 and hardly moves with the input, and
the fit at tt put Rf at 6.1 kohm with a temperature term of -1.1 %/K. The
model's \|S11\| at 2.1 GHz then read 0.67 against the transistors' 0.07. The
fit now matches the impedance at the match input itself, from the same
sweep, which gave Rf 1.17 kohm with 0.026 %/K and \|S11\| within 0.031 of
the transistors' at every band centre, corner and temperature.

A moved start outside the cubic's bound
---------------------------------------

With the eighth-power clip, the fit at slow_hot held g3 at its upper bound,
the value whose cubic peaks at the largest small-signal gate amplitude. The
check that a start moved by 10 % gives the same file then started outside
that bound, and the model bench stopped at slow_hot. A start is now brought
inside the bounds before each solve, and g3 may reach ten times that value,
which the law allows because it holds the cubic at its peak beyond it. The
fit at slow_hot then found its own minimum away from the bound.

The model's intercept against the transistors' two-tone
--------------------------------------------------------

The model's IIP3 at -30 dBm a tone must lie within 1 dB of a two-tone run
of the transistors that its fit never uses. The fit takes its nonlinear
terms from five single-tone compression steps, and the transistors' own
steps do not agree with their two-tone. At tt, the gain and phase of the
steps at -15 and -10 dBm read from 30 to 40 ns imply an intercept near
8 dBm against 5.7 dBm from the two-tone, and the same steps read after
150 ns imply 10 to 12 dBm, because the gain of one tone keeps moving for
about 100 ns while the bias follows the rectified signal. Two tones 10 MHz
apart beat faster than that, and at 25, 50 and 100 MHz spacing the
transistors gave 5.5, 5.1 and 4.7 dBm, so no model without memory fitted
to the steps can follow both. The steps also carry a phase shift (AM-PM)
of -0.5 degrees at -10 dBm at tt, and an expansion of 0.3 dB at slow_cold.

Three attempts were made, each fitted at every corner (model bench, `signoff
sim signoff/rasband.toml model`). Model IIP3 less the transistors', in dB:

.. list-table::
   :header-rows: 1

   * - Model
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - A real cubic under a fourth-power clip, steps read from 30 to 40 ns
       (from the fit's own equations)
     - 1.88
     - -0.71
     - 11.01
     - 6.53
     - 6.42
   * - A tank cubic added, fitted to the steps' phase as well (model run)
     - 1.85
     - -1.17
     - 8.47
     - 2.12
     - 0.15
   * - An eighth-power clip, steps read from 10 to 20 ns (model run)
     - 1.03
     - 2.06
     - 0.52
     - 0.76
     - -0.95

A fourth-power clip starts at the fifth order, so it still took the steps'
curvature that a cubic should carry, and a tanh clip has a cubic term of its
own, set by the clip's level, which is the tie the clip was meant to remove. The last form is the model now, and
model_iip3 stays unmet in the pending list with its best figure. Since each
shunt MIM has its own switch (Gain imbalance in low gain), the same model
reads 0.93, 2.21, 0.47, 0.96 and -1.18 dB at tt, slow_cold, slow_hot,
fast_cold and fast_hot (``signoff run signoff/rasband.toml``).

Gain imbalance in low gain
--------------------------

The mismatch bench first measured the imbalance in high gain only. Run in low
gain as well over the same 30 seeds (``signoff sim signoff/rasband.toml
mismatch``), it gave 0.85 dB at fast_hot and 0.80 dB at tt on seed 14, against
0.5 dB, where high gain gave at most 0.25 dB. The one low-gain switch sat
between the two shunt MIMs, so it loaded the outputs differentially only. The
common mode that mismatch leaves at the tanks then reached the outputs at its
high-gain level while the differential signal fell by the step. On the
schematic at tt (seed 13) the common mode at the outputs stood 43.6 dB below
the differential signal in high gain and only 33.2 dB below it in low gain.

Each shunt MIM now has its own 48 um switch to vss, which gives the step of
the old switch (10.40 against 10.43 dB at tt in the tank bench). Its drain is
held at the compensation gate, 0.72 vdd, through the 50 kohm that held it at
vsw, so an off switch keeps its drain above its source. Held at vsw, the two
on switches would draw 20 uA from it in low gain and pull it from 0.49 to
0.19 V. The common mode in low gain now stands 40.7 dB below the differential
signal. On the extracted blocks the low-gain imbalance is at most 0.29 dB at
tt and 0.35 dB at slow_cold over the 30 seeds, and 0.38 dB at slow_cold over
100 further seeds (``--samples 100 --seed 7``). What remains above high gain
comes from the compensation, the band units and the tank load, which act on
the differential signal alone. On the schematic, with the gate at the pin's
full level, the worst low-gain imbalance moved only from 0.315 to 0.320 dB as
each switch went from 32 to 64 um, so the switches' own mismatch adds little.

With its gate at the pin's full level, an on shunt switch held the whole
supply from gate to source, and the stress bench on the schematic found the
tank swing taking it past 1.98 V from -28.5 dBm at fast_hot, where the largest
input had been -15.4 dBm. The gate now takes 0.875 of the pin from a divider
that is also the pin's pull-down, and the largest input at fast_hot is
-17.1 dBm, set by the compensation switch in low gain, whose gate the shunt
bias pulls down while its channel sits at vdd. fast_cold keeps its -17.4 dBm,
the least of the corners. At 1.62 V the gain now steps back by up to 2.07 dB
on the way between the modes (levels bench, slow_hot), against 1.13 dB before.
The step back is recorded in the datasheet and held by no row, and the pins'
levels stay in the pending list.
