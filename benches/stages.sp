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
save v(rfin) v(rfout) v(xdut.cg_d) v(xdut.cs_in) v(xdut.cs_d) v(xdut.fol_g)
foreach mode 1 0

  * Sweep one mode
  alterparam hg = $mode
  reset
  ac lin 901 1e9 10e9
  let match = db(2*v(rfin))
  let step_up = db(v(xdut.cs_in)/v(rfin))
  let cascode = db(v(xdut.fol_g)/v(xdut.cs_in))
  let follower = db(v(rfout)/v(xdut.fol_g))
  let output_stages = db(v(rfout)/v(xdut.cs_in))
  let whole = db(2*v(rfout))

  * Print the gains at the band edges and centre
  echo "stage gains (dB) in mode $mode: frequency, input match, rfin to cs_in, cascode and T-coil, follower, whole"
  foreach point 2.4e9 3.1e9 4.0e9 4.8e9
    meas ac at_match find match at=$point
    meas ac at_step find step_up at=$point
    meas ac at_cascode find cascode at=$point
    meas ac at_follower find follower at=$point
    meas ac at_whole find whole at=$point
    echo "mode $mode at $point Hz: $&at_match $&at_step $&at_cascode $&at_follower $&at_whole"
  end

  * Print the gain to each node of the budget at 4 GHz
  let to_cg_d = db(v(xdut.cg_d)/v(rfin))
  let to_cs_in = db(v(xdut.cs_in)/v(rfin))
  let to_cs_d = db(v(xdut.cs_d)/v(xdut.cs_in))
  let to_fol_g = db(v(xdut.fol_g)/v(xdut.cs_in))
  meas ac node_cg_d find to_cg_d at=4e9
  meas ac node_cs_in find to_cs_in at=4e9
  meas ac node_cs_d find to_cs_d at=4e9
  meas ac node_fol_g find to_fol_g at=4e9
  echo "node gains (dB) in mode $mode at 4 GHz, cg_d and cs_in over rfin, cs_d and fol_g over cs_in: $&node_cg_d $&node_cs_in $&node_cs_d $&node_fol_g"

  * Find the -1 dB frequency of the output stages from cs_in into 50 ohm
  meas ac output_reference find output_stages at=3.1e9
  let output_edge = output_reference - 1
  meas ac output_f1db when output_stages=output_edge fall=last
  let edge_ghz = output_f1db/1e9
  if $mode = 1
    echo "output_f1db_ghz = $&edge_ghz"
  else
    echo "low-power -1 dB frequency of the output stages: $&edge_ghz GHz"
  end
end
.endc
.end
