rasband sparams: differential two-port with its external match in every pin state
vsupply vdd 0 {vdd}
vport1 mp mn dc 0 ac 1 portnum 1 z0 200
vport2 outp outn dc 0 ac 0 portnum 2 z0 200
.include fixture.spice

.control
set num_threads=1
foreach band1 0 1
  foreach band0 0 1
    foreach lowgain 0 1
      alterparam band1 = $band1
      alterparam band0 = $band0
      alterparam lowgain = $lowgain
      reset

      * lift the mixer load after reset, which would restore it
      alter cloadp = 1e-18
      alter cloadn = 1e-18
      alter rloadp = 1e12
      alter rloadn = 1e12

      sp dec 100 1e8 1e10
      write sp_{$band1}{$band0}{$lowgain}.raw s_1_1 s_1_2 s_2_1 s_2_2
    end
  end
end
.endc
.end
