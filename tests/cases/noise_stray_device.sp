noise_stray_device
* a noise run in which one resistor, rstray, lies outside the instances xbias and xv2i;
* ngspice -b noise_stray_device.sp writes noise_stray_device.raw beside it
.subckt half top bottom
r1 top mid 1k
r2 mid bottom 2k
.ends
vin in 0 dc 0 ac 1
xbias in a half
xv2i a out half
rstray out 0 3k
.control
set filetype=ascii
noise v(out) vin dec 1 10k 100k 1
setplot previous
write noise_stray_device.raw
.endc
.end
