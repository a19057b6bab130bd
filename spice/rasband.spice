.subckt rasband vdd vss inp inn outp outn band0 band1 lowgain
xbias vdd vss iref_a iref_b rasband_bias
xcore vdd vss iref_a iref_b inp inn tankp tankn outp outn band0 band1 lowgain rasband_core
xcoilp tankp vdd rasband_coil
xcoiln tankn vdd rasband_coil
.ends
