.subckt rasband_tank vss vsw tankp tankn band0 band1

* fixed capacitance, 0.14 pF per side
* retuned on the core extracted with the mim plane below metal4, whose wiring
* adds about 55 fF to each tank node, so the schematic alone peaks high
* the tanks sit a little above the band centres at tt, because under the bias
* servo s11 is worst at slow_cold, where the pair runs at its least current,
* and in the 1.8 GHz band at fast_cold
xfixedp tankp vss sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
xfixedn tankn vss sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3

* band0 unit
* 0.271 pF mims, and 152 um gives q 38.5 at slow_cold and 32.2 at slow_hot
* (tank bench)
xcap0p tankp unit0p sky130_fd_pr__cap_mim_m3_1 w=11.45 l=11.45
xcap0n tankn unit0n sky130_fd_pr__cap_mim_m3_1 w=11.45 l=11.45
xswitch0 unit0p gate0 unit0n vss sky130_fd_pr__nfet_01v8 l=0.15 w=152 nf=38 ad=22.04 as=23.2 pd=163 ps=171.6

* switch bias at vsw, 50 kohm
xbias0p unit0p vsw vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xbias0n unit0n vsw vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xgate0 band0 gate0 vss sky130_fd_pr__res_high_po w=0.35 l=49.3

* band1 unit
* 0.159 pF mims, and 96 um gives q 41.3 at slow_cold and 34.5 at slow_hot
* (tank bench)
xcap1p tankp unit1p sky130_fd_pr__cap_mim_m3_1 w=8.73 l=8.73
xcap1n tankn unit1n sky130_fd_pr__cap_mim_m3_1 w=8.73 l=8.73
xswitch1 unit1p gate1 unit1n vss sky130_fd_pr__nfet_01v8 l=0.15 w=96 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5

* switch bias at vsw, 50 kohm
xbias1p unit1p vsw vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xbias1n unit1n vsw vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xgate1 band1 gate1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3

* tank load, 3 kohm across the tanks
* lowers the tank q so that the input, which follows the tank through Rf,
* moves less as the tank shifts over the capacitance corners
xload tankp tankn vss sky130_fd_pr__res_high_po w=1.41 l=11.86

* pin pull-downs, about 190 kohm
xpull0 band0 vss vss sky130_fd_pr__res_high_po w=0.35 l=200
xpull1 band1 vss vss sky130_fd_pr__res_high_po w=0.35 l=200

.ends rasband_tank
