rasband tank, bank and divider testbench

vsupply vdd 0 dc {vdd}

* switch bias, made in rasband_lna
vswitchbias switchsource 0 dc 0.5
rswitchbias switchsource vsw 10k

* control pins
.param band0_level=0 band1_level=0 lowgain_level=0
vband0 band0source 0 dc {vdd*band0_level}
rband0 band0source band0 1k
vband1 band1source 0 dc {vdd*band1_level}
rband1 band1source band1 1k
vlowgain lowgainsource 0 dc {vdd*lowgain_level}
rlowgain lowgainsource lowgain 1k

* drive and lna drain stand-in
* the output resistance returns to vdd so that no dc flows in the coils
iinput tankn tankp dc 0 ac 1m
cdrainp tankp 0 0.15p
cdrainn tankn 0 0.15p
rdrainp tankp vdd 800
rdrainn tankn vdd 800

xcoilp tankp vdd rasband_coil
xcoiln tankn vdd rasband_coil
xtank 0 vsw tankp tankn band0 band1 rasband_tank
xatten vdd 0 vsw tankp tankn outp outn lowgain rasband_atten

* mixer load
cloadp outp 0 150f
cloadn outn 0 150f
rloadp outp 0 2k noisy=0
rloadn outn 0 2k noisy=0

* coil resistance at the corner temperature
icoil 0 coilprobe dc 1m
xcoilprobe coilprobe 0 rasband_coil

.include ../spice/rasband_coil.spice
.include ../spice/rasband_tank.spice
.include ../spice/rasband_atten.spice

.control
set num_threads=1
save tankp tankn outp outn coilprobe
+ xtank.unit0p xtank.unit0n xtank.unit1p xtank.unit1n xatten.compp xatten.compn

op
let coil_r_ohm = v(coilprobe)/1m
print coil_r_ohm

* switch q from the voltage across the switch over that across its two mims,
* which are pure capacitors in the kit model

* high gain, band 00
ac lin 1801 1.2e9 3.0e9
let vtank = mag(v(tankp)-v(tankn))
let vout = mag(v(outp)-v(outn))
let across = v(xatten.compp)-v(xatten.compn)
let ratio = across/(v(tankp)-v(tankn)-across)
let qcomp = (1+real(ratio))/imag(ratio)
meas ac f00 max_at vtank
meas ac tank_hg find vtank at=2.1e9
meas ac out_hg find vout at=2.1e9
meas ac q_comp find qcomp at=2e9
set f00=$&f00
set tank_hg=$&tank_hg
set out_hg=$&out_hg

* high gain, band 01
alterparam band0_level=1
reset
ac lin 1801 1.2e9 3.0e9
let vtank = mag(v(tankp)-v(tankn))
let across = v(xtank.unit0p)-v(xtank.unit0n)
let ratio = across/(v(tankp)-v(tankn)-across)
let qband0 = (1+real(ratio))/imag(ratio)
meas ac f01 max_at vtank
meas ac q_band0 find qband0 at=2e9
set f01=$&f01

* high gain, band 11
alterparam band1_level=1
reset
ac lin 1801 1.2e9 3.0e9
let vtank = mag(v(tankp)-v(tankn))
meas ac f11 max_at vtank
set f11=$&f11

* high gain, band 10
alterparam band0_level=0
reset
ac lin 1801 1.2e9 3.0e9
let vtank = mag(v(tankp)-v(tankn))
let across = v(xtank.unit1p)-v(xtank.unit1n)
let ratio = across/(v(tankp)-v(tankn)-across)
let qband1 = (1+real(ratio))/imag(ratio)
meas ac f10 max_at vtank
meas ac q_band1 find qband1 at=2e9
set f10=$&f10

* low gain, band 00
alterparam band1_level=0
alterparam lowgain_level=1
reset
ac lin 1801 1.2e9 3.0e9
let vtank = mag(v(tankp)-v(tankn))
let vout = mag(v(outp)-v(outn))
meas ac flg max_at vtank
meas ac tank_lg find vtank at=2.1e9
meas ac out_lg find vout at=2.1e9
set flg=$&flg
set tank_lg=$&tank_lg
set out_lg=$&out_lg

* open pins
* every source asks for band 11 in low gain, and the drive resistors are then
* opened, so only the pull-downs set the state
alterparam band0_level=1
alterparam band1_level=1
reset
alter rband0 = 1e12
alter rband1 = 1e12
alter rlowgain = 1e12
ac lin 1801 1.2e9 3.0e9
let vtank = mag(v(tankp)-v(tankn))
let vout = mag(v(outp)-v(outn))
meas ac fopen max_at vtank
meas ac out_open find vout at=2.1e9

* figures
let f_00_ghz = $f00 / 1e9
let f_01_ghz = $f01 / 1e9
let f_11_ghz = $f11 / 1e9
let f_10_ghz = $f10 / 1e9
let f_lg_ghz = $flg / 1e9
let f_open_ghz = fopen / 1e9
let lg_shift_pct = 100*( $flg / $f00 - 1)
let loss_hg_db = db( $out_hg / $tank_hg )
let loss_lg_db = db( $out_lg / $tank_lg )
let step_2g1_db = db( $out_hg / $out_lg )
let open_delta_db = db(out_open / $out_hg )
print f_00_ghz f_01_ghz f_11_ghz f_10_ghz f_lg_ghz lg_shift_pct
print loss_hg_db loss_lg_db step_2g1_db f_open_ghz open_delta_db
.endc

.end
