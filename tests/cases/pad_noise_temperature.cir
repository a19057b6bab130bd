3 dB pi attenuator between 200 ohm terminations, noise at -40, 27 and 85 C
* pad resistors are noisy, the source and load resistors are not, so
* F = 1 + T / 290 K at every temperature T
.temp 16.85

V1 src 0 dc 0 ac 1
Rs src in 200 noisy=0
R1 in 0 1169.609
R2 in out 70.45918
R3 out 0 1169.609
Rl out 0 200 noisy=0

.control
set num_threads=1
foreach band 1g8 2g1
  foreach celsius -40 27 85
    set label = $celsius
    strcmp cold $celsius "-40"
    if $cold = 0
      set label = m40
    end
    reset
    option temp=$celsius
    echo "analysis noise_{$band}_{$label}"
    noise v(out) V1 lin 11 1.7e9 2.2e9
    setplot previous
    write noise_{$band}_{$label}.raw inoise_spectrum
  end
end
.endc
.end
