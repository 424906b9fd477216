* klarwideband bench environment
.param hg=1
.include ../spice/lna.spice

* bond wire
lbond vsupply vbond 1n
rbond vbond vdd 0.5

* pads
cpad_in rfin 0 100f
cpad_out rfout 0 100f

* mode pin from a CMOS driver
rmode mode hg 1k

xdut rfin rfout hg vdd 0 lna
