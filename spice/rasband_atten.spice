.subckt rasband_atten vdd vss vsw tankp tankn outp outn lowgain

* series coupling, 0.5 pF
xseriesp tankp outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xseriesn tankn outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* output dc hold, 100 kohm against the 2 kohm mixer
xholdp outp vss vss sky130_fd_pr__res_high_po w=0.35 l=98
xholdn outn vss vss sky130_fd_pr__res_high_po w=0.35 l=98

* low-gain shunt, 1.7 pF per side
* each shunt mim has its own switch to vss, so the divider also takes down the
* common mode that mismatch leaves at the tanks, which a switch between the
* two mims passed at its high-gain level
* 48 um with its source at vss gives the step of a 40 um switch between the
* mims with its channel at vsw (tank bench), in fingers of 8 um so that both
* switches fit in one row between the mims
xshuntp outp shuntp sky130_fd_pr__cap_mim_m3_1 w=28.99 l=28.99
xshuntn outn shuntn sky130_fd_pr__cap_mim_m3_1 w=28.99 l=28.99
xswitchlgp shuntp gatelg vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xswitchlgn shuntn gatelg vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32

* shunt nodes held at the compensation gate, 50 kohm
* an off switch keeps its drain 0.72 vdd above its source. In low gain the
* current of the on switches pulls the compensation gate down to about 0.4 V,
* which turns the compensation switch further off, and its gate to channel
* voltage then sets the largest input at fast_hot (stress bench)
xbiaslgp shuntp gatecomp vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xbiaslgn shuntn gatecomp vss sky130_fd_pr__res_high_po w=0.35 l=49.3

* gate at 0.875 of the pin, from a divider that is also the pin's pull-down
* with the full pin level an on switch held the whole supply from gate to
* source, and the tank swing took it past 1.98 V from -28 dBm at fast_hot
* (stress bench)
xgatelg lowgain gatelg vss sky130_fd_pr__res_high_po w=0.35 l=24.6
xgatelgb gatelg vss vss sky130_fd_pr__res_high_po w=0.35 l=172.5

* tank compensation, on in high gain
* the channel follows lowgain, so a high lowgain turns the switch off without
* an inverter
* the gate sits at 0.72 vdd, not vdd, so that an off switch keeps its gate
* below the channel while the tank swings at -15 dBm in low gain
* 112 um gives q 37 at slow_cold with that drive (tank bench)
xcompp tankp compp sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3
xcompn tankn compn sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3
xswitchcomp compp gatecomp compn vss sky130_fd_pr__nfet_01v8 l=0.15 w=112 nf=28 ad=16.24 as=17.4 pd=120.1 ps=128.7
xgatecompt vdd gatecomp vss sky130_fd_pr__res_high_po w=0.35 l=81
xgatecompb gatecomp vss vss sky130_fd_pr__res_high_po w=0.35 l=209
xbiascompp compp lowgain vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xbiascompn compn lowgain vss sky130_fd_pr__res_high_po w=0.35 l=49.3

.ends rasband_atten
