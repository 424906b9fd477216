klarwideband model, stepped tone at the stage pins
.include environment.spice
vsupply vsupply 0 {vdd}
vmode mode 0 {hg*vdd}

* 4 GHz tone from a 50 ohm source
.param input_dbm=-40
vsource emf 0 dc 0 sin(0 {sqrt(8*50*1e-3*pwr(10, input_dbm/10))} 4e9)
rsource emf source 50
cblock source rfin 1n
rload rfout 0 50

.control
set steps = ( -48 -44 -40 -36 -32 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8 -6 )
echo "* input dBm, then the 4 GHz phasor (real, imaginary) at rfin cs_in fol_g rfout" > tone_steps.txt

* one short transient per step from the operating point
foreach level $steps
  alterparam input_dbm = $level
  reset
  tran 1p 6n 0 1p
  let phase = 2*pi*4e9*time
  let cosine = cos(phase)
  let sine = sin(phase)
  let rfin_c = v(rfin)*cosine
  let rfin_s = v(rfin)*sine
  let cs_in_c = v(xdut.cs_in)*cosine
  let cs_in_s = v(xdut.cs_in)*sine
  let fol_g_c = v(xdut.fol_g)*cosine
  let fol_g_s = v(xdut.fol_g)*sine
  let rfout_c = v(rfout)*cosine
  let rfout_s = v(rfout)*sine
  meas tran rfin_re integ rfin_c from=4n to=6n
  meas tran rfin_im integ rfin_s from=4n to=6n
  meas tran cs_in_re integ cs_in_c from=4n to=6n
  meas tran cs_in_im integ cs_in_s from=4n to=6n
  meas tran fol_g_re integ fol_g_c from=4n to=6n
  meas tran fol_g_im integ fol_g_s from=4n to=6n
  meas tran rfout_re integ rfout_c from=4n to=6n
  meas tran rfout_im integ rfout_s from=4n to=6n
  echo "step $level $&rfin_re $&rfin_im $&cs_in_re $&cs_in_im $&fol_g_re $&fol_g_im $&rfout_re $&rfout_im" >> tone_steps.txt
end
.endc
.end
