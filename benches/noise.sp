klarwideband noise figure
.include environment.spice
vsupply vsupply 0 {vdd}
vmode mode 0 {hg*vdd}

* source and load are noiseless, so the figure holds the amplifier's noise alone
vsource emf 0 dc 0 ac 1
rsource emf source 50 noisy=0
cblock source rfin 1n
rload rfout 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
noise v(rfout) vsource lin 171 3.1e9 4.8e9
setplot previous
wrdata noise.dat inoise_spectrum
noise v(rfout) vsource lin 1 4e9 4e9 1
print all > noise_4g.txt
.endc
.end
