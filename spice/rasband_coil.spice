.subckt rasband_coil a b

* 6 nH at q 8, 2 GHz and 27 C
* the model carries its own tnom so that aluminium's 0.4 %/K stays referred to
* 27 C (9.42 ohm at 27 C, 6.90 ohm at -40 C, 11.61 ohm at 85 C in the tank bench)
.model coil_metal r tnom=27 tc1=0.004
l1 a mid 6n
r1 mid b coil_metal r=9.42

* winding capacitance
* end b sits on vdd, so one 50 fF across the coil puts the winding's 50 fF on
* the tank node, and a second capacitor at b would be shorted by the supply
c1 a b 50f

.ends rasband_coil
