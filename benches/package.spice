* klarwideband package
.param ground_wire=0.5n
.param package_noise=1

* supply bond
lbond vsupply vbond 1n
rbond vbond vdd 0.5

* ground bonds
* Each ground pin reaches the board (node 0) through its path on the core,
* from the stages to the pin, and its bond wires of 0.1 ohm each. Wires on one
* pin couple 0.5.
.subckt ground_one pin board params: path=0.1 wire=0.5n
rpath pin pad {path} noisy={package_noise}
lwire pad wire_end {wire}
rwire wire_end board 0.1 noisy={package_noise}
.ends ground_one
.subckt ground_two pin board params: path=0.1 wire=0.5n
rpath pin pad {path} noisy={package_noise}
lwire1 pad wire1 {wire}
rwire1 wire1 board 0.1 noisy={package_noise}
lwire2 pad wire2 {wire}
rwire2 wire2 board 0.1 noisy={package_noise}
kwires lwire1 lwire2 0.5
.ends ground_two

* paths on the core, from the ground path lines that make layout prints
* vss_in: the input stage's sheet taken one capacitor row high (0.13 ohm, against
* 0.044 ohm when spread over the whole sheet). vss: M2's source contacts and
* plate in the cascode (0.448 ohm) and the assembly's drop, bus and pin strap
* (0.392 ohm). vss_out: the farthest M5 finger to the rail (0.095 ohm).
xbond_in vss_in 0 ground_two path=0.13 wire={ground_wire}
xbond_mid vss 0 ground_one path=0.84 wire={ground_wire}
xbond_out vss_out 0 ground_two path=0.1 wire={ground_wire}
