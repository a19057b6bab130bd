.subckt rasband_core vdd vss iref_a iref_b inp inn tankp tankn outp outn band0 band1 lowgain
xlna vdd vss iref_a iref_b inp inn tankp tankn vsw rasband_lna
xtank vss vsw tankp tankn band0 band1 rasband_tank
xatten vdd vss vsw tankp tankn outp outn lowgain rasband_atten

.ends
