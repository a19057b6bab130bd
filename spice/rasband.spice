.subckt rasband vdd vss inp inn outp outn band0 band1 lowgain
xbias vdd vss iref_a iref_b rasband_bias
xcore vdd vss iref_a iref_b inp inn tankp tankn outp outn band0 band1 lowgain rasband_core
xcoilp tankp vdd rasband_coil
xcoiln tankn vdd rasband_coil

* wire loads, estimated
* the core's own wiring is counted here too until the drawn core is extracted
cwtankp tankp vss 50f
cwtankn tankn vss 50f
cwinp inp vss 20f
cwinn inn vss 20f
cwoutp outp vss 10f
cwoutn outn vss 10f
.ends
