klarwideband stage gains
.include environment.spice
vsupply vsupply 0 {vdd}
vmode mode 0 {hg*vdd}

* 50 ohm source and load
vsource emf 0 dc 0 ac 1
rsource emf source 50
cblock source rfin 1n
rload rfout 0 50

.control
ac lin 901 1e9 10e9

* stage gains in dB
let match = db(2*v(rfin))
let common_gate = db(v(xdut.xcore.xcascode.g2)/v(rfin))
let cascode = db(v(xdut.fol_g)/v(xdut.xcore.xcascode.g2))
let follower = db(v(rfout)/v(xdut.fol_g))
let output_stages = db(v(rfout)/v(xdut.xcore.xcascode.g2))
let whole = db(2*v(rfout))
echo "stage gains (dB): frequency, input match, common gate to M2's gate, cascode and T-coil, follower, whole"
foreach point 3.1e9 4.0e9 4.8e9
  meas ac at_match find match at=$point
  meas ac at_cg find common_gate at=$point
  meas ac at_cascode find cascode at=$point
  meas ac at_follower find follower at=$point
  meas ac at_whole find whole at=$point
  echo "stage gains at $point Hz: $&at_match $&at_cg $&at_cascode $&at_follower $&at_whole"
end

* -1 dB frequency of the cascode, T-coil and follower, from M2's gate into 50 ohm
meas ac output_reference find output_stages at=3.1e9
let output_edge = output_reference - 1
meas ac output_f1db when output_stages=output_edge fall=last
let output_f1db_ghz = output_f1db/1e9
echo "output_f1db_ghz = $&output_f1db_ghz"
.endc
.end
