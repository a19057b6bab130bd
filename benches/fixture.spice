* 200 ohm differential source, noiseless so that F = 1 + vn^2 / (4 k 290 200)
rsrcp srcp mp 100 noisy=0
rsrcn srcn mn 100 noisy=0
rsrcref srcn 0 1g noisy=0

* external match, Q 40 at 2 GHz, one setting for every mode
.param lmatch=42n cmatch=27p twopi=6.2832
lmatch mp lmid {lmatch}
rmatch lmid mn {twopi*2e9*lmatch/40}
cmatchp mp cmp {cmatch}
rmatchp cmp inp {1/(40*twopi*2e9*cmatch)}
cmatchn mn cmn {cmatch}
rmatchn cmn inn {1/(40*twopi*2e9*cmatch)}

* mixer load on each output
cloadp outp 0 150f
rloadp outp 0 2k noisy=0
cloadn outn 0 150f
rloadn outn 0 2k noisy=0

* control pins through 1 kohm, held at their level from t = 0
* pin_open=1 leaves them open
* band is a band centre in units of 100 MHz (18, 19 or 21) and sets its code
.param band=21 band0={band < 20 ? 1 : 0} band1={band < 18.5 ? 1 : 0} lowgain=0 pin_open=0
vband0 band0_drive 0 dc {band0*vdd}
rband0 band0_drive band0 {1k + pin_open*1e15}
vband1 band1_drive 0 dc {band1*vdd}
rband1 band1_drive band1 {1k + pin_open*1e15}
vlowgain lowgain_drive 0 dc {lowgain*vdd}
rlowgain lowgain_drive lowgain {1k + pin_open*1e15}

xdut vdd 0 inp inn outp outn band0 band1 lowgain rasband
.include ../spice/rasband.spice
.include ../spice/rasband_core.spice
.include ../spice/rasband_coil.spice
.include ../spice/rasband_bias.spice
