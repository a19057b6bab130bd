.subckt rasband_lna vdd vss iref_a iref_b inp inn tankp tankn vsw

* input pair, 70 fingers of 4 um
* 3.5 mA a side gives gm near 47 mS, which the noise figure at slow_hot needs
xm1p dp inp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=280 nf=70 ad=40.6 as=41.76 pd=300.3 ps=308.88
xm1n dn inn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=280 nf=70 ad=40.6 as=41.76 pd=300.3 ps=308.88

* cascode pair, half the width to keep the tank capacitance down
xm2p tankp vcas dp vss sky130_fd_pr__nfet_01v8 l=0.15 w=140 nf=35 ad=20.88 as=20.88 pd=154.44 ps=154.44
xm2n tankn vcas dn vss sky130_fd_pr__nfet_01v8 l=0.15 w=140 nf=35 ad=20.88 as=20.88 pd=154.44 ps=154.44

* feedback, tank to own gate
* about 1.2 kohm with the tank load sets the input near 100 ohm a side
* Rf's mismatch sets most of the gain imbalance
xrfp tankp fbp vss sky130_fd_pr__res_high_po w=1.41 l=3.96
xcbp fbp inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrfn tankn fbn vss sky130_fd_pr__res_high_po w=1.41 l=3.96
xcbn fbn inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* replica, 1/17.5 of each device, at the pair's drain voltage
* two units of 8 um hold the pair current's spread near 4 % over the seeds,
* where one unit alone gave 5.3 % and left no margin to 6.5 %
xm1r rd iref_a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm2r iref_a vcas rd vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58
xcbias iref_a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate bias, about 10 kohm
xrbp iref_a inp vss sky130_fd_pr__res_high_po w=0.35 l=9
xrbn iref_a inn vss sky130_fd_pr__res_high_po w=0.35 l=9

* vcas, one cascode drop plus 0.4 V at iref
* the pair keeps 0.36 V across it at tt, and the cascodes stay within 1.98 V
* at -20 dBm at fast_cold
xmcas vcasd vcasd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcas iref_b vcasd vss sky130_fd_pr__res_high_po w=0.35 l=3
xrcasf iref_b vcas vss sky130_fd_pr__res_high_po w=0.35 l=9
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* switch bias, 0.28 vdd at 10 uA
xrswt vdd vsw vss sky130_fd_pr__res_high_po w=0.35 l=140
xrswb vsw vss vss sky130_fd_pr__res_high_po w=0.35 l=52
xcsw vsw vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends
