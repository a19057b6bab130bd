rasband curves: gain, s11 and noise against frequency in every pin state
vsupply vdd 0 {vdd}
vsrc srcp srcn dc 0 ac 1
.include fixture.spice

.control
set num_threads=1
save v(outp) v(outn) v(mp) v(mn)
foreach band1 0 1
  foreach band0 0 1
    foreach lowgain 0 1
      alterparam band1 = $band1
      alterparam band0 = $band0
      alterparam lowgain = $lowgain
      reset
      ac lin 401 1e9 3e9
      write ac_{$band1}{$band0}{$lowgain}.raw v(outp) v(outn) v(mp) v(mn)
      noise v(outp,outn) vsrc lin 41 1e9 3e9
      setplot previous
      write noise_{$band1}{$band0}{$lowgain}.raw inoise_spectrum
    end
  end
end
.endc
.end
