.subckt rasband_atten vdd vss vsw tankp tankn outp outn lowgain

* series coupling, 0.5 pF
xseriesp tankp outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xseriesn tankn outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* output dc hold, 100 kohm against the 2 kohm mixer
xholdp outp vss vss sky130_fd_pr__res_high_po w=0.35 l=98
xholdn outn vss vss sky130_fd_pr__res_high_po w=0.35 l=98

* low-gain shunt, 1.7 pF per side
* one 40 um switch between the two shunt mims puts 16 ohm in each side and
* gives a 10.4 dB step (tank bench, tt)
xshuntp outp shuntp sky130_fd_pr__cap_mim_m3_1 w=28.99 l=28.99
xshuntn outn shuntn sky130_fd_pr__cap_mim_m3_1 w=28.99 l=28.99
xswitchlg shuntp gatelg shuntn vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48

* switch bias at vsw, 50 kohm
xbiaslgp shuntp vsw vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xbiaslgn shuntn vsw vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xgatelg lowgain gatelg vss sky130_fd_pr__res_high_po w=0.35 l=49.3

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

* pin pull-down, about 190 kohm
xpulllg lowgain vss vss sky130_fd_pr__res_high_po w=0.35 l=200

.ends rasband_atten
