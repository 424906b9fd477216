klarwideband input compression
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
set steps = ( -40 -39 -38 -37 -36 -35 -34 -33 -32 -31 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 )
echo "* input dBm, output peak V" > p1db_steps.txt

* one short transient per step from the operating point
foreach level $steps
  alterparam input_dbm = $level
  reset
  tran 1p 6n 0 1p
  let phase = 2*pi*4e9*time
  let in_phase = v(rfout)*cos(phase)
  let quadrature = v(rfout)*sin(phase)
  meas tran in_sum integ in_phase from=4n to=6n
  meas tran quadrature_sum integ quadrature from=4n to=6n
  let peak = 2*sqrt(in_sum^2 + quadrature_sum^2)/2n
  echo "step $level $&peak" >> p1db_steps.txt
end
.endc
.end
