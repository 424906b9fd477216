klarwideband supply decoupling
.include environment.spice
vsupply vsupply 0 {vdd}
vmode mode 0 {hg*vdd}

* ports in 50 ohm
rsource source 0 50
cblock source rfin 1n
rload rfout 0 50

* test current from the middle ground into vdd on the core
itest vss vdd dc 0 ac 1

.control
save v(vdd) v(vss)
ac lin 35 3.1e9 4.8e9
let impedance = mag(v(vdd) - v(vss))
meas ac z_max max impedance
meas ac z_min min impedance
echo "supply impedance from 3.1 to 4.8 GHz: $&z_min to $&z_max ohm"
echo "supply_z_max_ohm = $&z_max"
.endc
.end
