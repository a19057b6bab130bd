resistive pi two-port with a series resonator in its through arm, S-parameters in two states
* the arm resonates at 3.56 GHz, where K is lowest
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 0 150
R2 p1 arm1 37
L2 arm1 arm2 2n
C2 arm2 p2 1p
R3 p2 0 300

.control
set num_threads=1
sp lin 100 0.1e9 10e9 0
write sp_000.raw S_1_1 S_1_2 S_2_1 S_2_2
write sp_both.raw S_1_1 S_2_1
set filetype=ascii
write sp_ascii.raw S_1_1 S_1_2 S_2_1 S_2_2
set filetype=binary
alter R2 = 100
sp lin 100 0.1e9 10e9 0
write sp_001.raw S_1_1 S_1_2 S_2_1 S_2_2
set appendwrite
write sp_both.raw S_1_1 S_2_1
.endc
.end
