klarwideband whole-circuit function
.include environment.spice
vmode mode 0 {hg*vdd}

* supply step of 50 mV at the start
vsupply vsupply 0 dc {vdd} pwl(0 {vdd} 10p {vdd+0.05})

* kick of 50 ps, then a -40 dBm tone from 20 ns
.param tone_peak={sqrt(8*50*1e-3*pwr(10, -40/10))}
vkick emf kicked dc 0 pulse(0 0.1 0 10p 10p 40p 1)
vtone kicked 0 dc 0 sin(0 {tone_peak} 4e9 20n)
rsource emf source 50
cblock source rfin 1n
rload rfout 0 50

.control
tran 1p 30n 0 2p

* ring 15 to 20 ns after the kick
meas tran settled avg v(rfout) from=15n to=20n
meas tran highest max v(rfout) from=15n to=20n
meas tran lowest min v(rfout) from=15n to=20n
let ring = 1000*max(highest - settled, settled - lowest)
echo "ring_mv = $&ring"

* tone gain over 20 whole periods
let phase = 2*pi*4e9*time
let in_phase = v(rfout)*cos(phase)
let quadrature = v(rfout)*sin(phase)
meas tran in_sum integ in_phase from=25n to=30n
meas tran quadrature_sum integ quadrature from=25n to=30n
let peak = 2*sqrt(in_sum^2 + quadrature_sum^2)/5n
let available = sqrt(8*50*1e-3*1e-4)/2
let gain = 20*log10(peak/available)
echo "output peak at 4 GHz: $&peak V"
echo "gain_db = $&gain"
.endc
.end
