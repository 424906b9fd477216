* klarwideband bench environment
.param hg=1
.include ../spice/lna.spice
.include package.spice

* pads
cpad_in rfin vss_in 100f
cpad_out rfout vss_out 100f

* mode pin from a CMOS driver
rmode mode hg 1k

xdut rfin rfout hg vdd vss_in vss vss_out lna
