* nahzero model: resistance of the macro's shunt between its Kelvin taps
.include shunt_network.spice

vpgnd pgnd 0 0
icell isns 0 1m
xshunt isns pgnd sns_p sns_n 0 nz_shunt

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sns_p) v(sns_n)
dc icell 0.1m 2.4m 0.1m
wrdata shunt.txt v(sns_p) v(sns_n)
.endc
.end
