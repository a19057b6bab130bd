.subckt rasband_fit vdd vss inp inn outp outn band0 band1 lowgain

* the mode comes from the parameters band0, band1 and lowgain, so the control
* pins carry only their pull-downs
rband0 band0 vss 200k
rband1 band1 vss 200k
rlowgain lowgain vss 200k

nfit vdd vss inp inn outp outn tankp tankn rasband_fitted
.ends rasband_fit

.model rasband_fitted rasband_model band0={band0} band1={band1} lowgain={lowgain}
+ cin={cin} gm={gm} tc1_gm={tc1_gm} tc2_gm={tc2_gm} g3={g3} c3={c3} imax={imax}
+ rf={rf} tc_rf={tc_rf} rcoil={rcoil} tc_rcoil={tc_rcoil}
+ c_2g1={c_2g1} g_2g1={g_2g1} c_1g9={c_1g9} g_1g9={g_1g9}
+ c_1g8={c_1g8} g_1g8={g_1g8} c_spare={c_spare} g_spare={g_spare}
+ ratio_high={ratio_high} ratio_low={ratio_low} rnoise={rnoise} gnoise={gnoise}
