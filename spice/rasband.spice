.subckt rasband vdd vss inp inn outp outn band0 band1 lowgain
xbias vdd vss iref_a iref_b rasband_bias
xcore vdd vss iref_a iref_b inp inn tankp tankn outp outn band0 band1 lowgain rasband_core
xcoilp tankp vdd rasband_coil
xcoiln tankn vdd rasband_coil

* routing from the core's edge, estimated
* the core's own wiring comes from its extraction
cwtankp tankp vss 20f
cwtankn tankn vss 20f
cwinp inp vss 10f
cwinn inn vss 10f
cwoutp outp vss 10f
cwoutn outn vss 10f
.ends
