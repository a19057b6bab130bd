3 dB pi attenuator between 200 ohm terminations, noise at 290 K
* pad resistors are noisy, the source and load resistors are not
.temp 16.85

V1 src 0 dc 0 ac 1
Rs src in 200 noisy=0
R1 in 0 1169.609
R2 in out 70.45918
R3 out 0 1169.609
Rl out 0 200 noisy=0

.control
set num_threads=1
noise v(out) V1 lin 11 1.7e9 2.2e9
setplot noise1
write noise_1g8.raw inoise_spectrum
write noise_1g9.raw inoise_spectrum
write noise_2g1.raw inoise_spectrum
set filetype=ascii
write noise_ascii.raw inoise_spectrum onoise_spectrum
.endc
.end
