rasband model sweep: ac of every band in high gain and of the 2.1 GHz band in low gain, at -40, 27 and 85 C
vsupply vdd 0 {vdd}
vsrc srcp srcn dc 0 ac 1
.include fixture.spice

.control
set num_threads=1
save v(mp) v(mn) v(inp) v(inn) v(xdut.tankp) v(xdut.tankn) v(outp) v(outn)

* modes as band1, band0 and lowgain
foreach celsius -40 27 85
  set label = $celsius
  strcmp cold $celsius "-40"
  if $cold = 0
    set label = m40
  end
  foreach mode 000 010 110 100 001
    strslice band1 $mode 0 1
    strslice band0 $mode 1 1
    strslice lowgain $mode 2 1
    alterparam band1 = $band1
    alterparam band0 = $band0
    alterparam lowgain = $lowgain

    * reset drops a temperature set before it, so the temperature follows it
    reset
    option temp=$celsius
    echo "analysis sweep_{$mode}_{$label}"
    ac lin 361 1.2e9 3.0e9
    write sweep_{$mode}_{$label}.raw v(mp) v(mn) v(inp) v(inn) v(xdut.tankp) v(xdut.tankn) v(outp) v(outn)
  end
end

* the source and match as simulated
let source = @rsrcp[resistance] + @rsrcn[resistance]
let shunt_l = @lmatch[inductance]
let shunt_r = @rmatch[resistance]
let series_c = @cmatchp[capacitance]
let series_r = @rmatchp[resistance]
echo "match: $&source $&shunt_l $&shunt_r $&series_c $&series_r"
.endc
.end
