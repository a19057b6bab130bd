symmetric differential stage with shunt feedback, S-parameters with and without the mixer load
* each half inverts through 20 mS into a tank, and Rf and Cf feed the tank back to its input
vport1 mp mn dc 0 ac 1 portnum 1 z0 200
vport2 outp outn dc 0 ac 0 portnum 2 z0 200

rinp mp 0 150
gp outp 0 mp 0 20m
rtankp outp 0 1k
ltankp outp 0 6n
ctankp outp 0 0.8p
rfp outp fbp 1k
cfp fbp mp 2p

rinn mn 0 150
gn outn 0 mn 0 20m
rtankn outn 0 1k
ltankn outn 0 6n
ctankn outn 0 0.8p
rfn outn fbn 1k
cfn fbn mn 2p

* mixer load on each output
cloadp outp 0 150f
rloadp outp 0 2k
cloadn outn 0 150f
rloadn outn 0 2k

.control
set num_threads=1
sp dec 50 1e8 1e10
write sp_loaded.raw s_1_1 s_1_2 s_2_1 s_2_2

* lift the mixer load as benches/sparams.spice does
alter cloadp = 1e-18
alter cloadn = 1e-18
alter rloadp = 1e12
alter rloadn = 1e12
sp dec 50 1e8 1e10
write sp_000.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
