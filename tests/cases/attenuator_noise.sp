resistive attenuator noise at 85 C
* 6.02 dB pi attenuator between a noiseless 50 ohm source and a noiseless 50 ohm load
.temp 85
vsource emf 0 dc 0 ac 1
rsource emf in 50 noisy=0
rshunt1 in 0 150
rseries in out 37.5
rshunt2 out 0 150
rload out 0 50 noisy=0
.control
set wr_singlescale
set wr_vecnames
noise v(out) vsource lin 171 3.1e9 4.8e9
setplot previous
wrdata noise.dat inoise_spectrum
noise v(out) vsource lin 1 4e9 4e9 1
print all > noise_4g.txt
.endc
.end
