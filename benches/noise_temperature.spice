rasband noise_temperature: high-gain noise figure at each band centre at -40, 27 and 85 C
vsupply vdd 0 {vdd}
vsrc srcp srcn dc 0 ac 1
.include fixture.spice

.control
set num_threads=1
foreach band 18 19 21
  strslice units $band 0 1
  strslice tenths $band 1 1
  set name = "{$units}g{$tenths}"
  alterparam band = $band
  foreach celsius -40 27 85
    set label = $celsius
    strcmp cold $celsius "-40"
    if $cold = 0
      set label = m40
    end

    * reset re-reads the circuit and drops a temperature set before it, so the
    * temperature follows the reset, and the post script checks it in the log
    reset
    option temp=$celsius
    echo "analysis noise_{$name}_{$label}"
    let low = $band*1e8 - 10e6
    let high = $band*1e8 + 10e6
    noise v(outp,outn) vsrc lin 3 $&low $&high
    setplot previous
    write noise_{$name}_{$label}.raw inoise_spectrum
  end
end
.endc
.end
