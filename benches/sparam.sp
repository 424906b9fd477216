klarwideband S-parameters
.include environment.spice
vsupply vsupply 0 {vdd}
vmode mode 0 {hg*vdd}

* ports, input DC-blocked
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock port1 rfin 1n
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
sp lin 1491 0.1e9 15e9
wrdata sparams.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
