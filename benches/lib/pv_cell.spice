* Photovoltaic cell, single-diode equivalent circuit

* The cell is the single-diode model of "High Efficiency Power Management
* System for Solar Energy Harvesting Applications", section 2.1 (equation 2.1
* with the shunt resistance kept), fitted to the cell of its section 5.3.1:
* maximum power 1.32 mW, taken here at 1.0 V, and about 2 mA short-circuit
* current. The diode's saturation current and emission voltage are solved
* from the maximum power point, so vmp and imp hold exactly for any rs and rsh.
* The cell sits off chip, so it ignores the simulation temperature and every
* corner sees the same operating points.

.subckt pv_cell pos neg ig=2m rs=10 rsh=1.6k vmp=1.0 imp=1.32m

* Maximum power point fit
.param vjmp = {vmp + imp*rs}
.param gmp = {imp/(vmp - imp*rs)}
.param gdiode = {gmp - 1/rsh}
.param idiode = {ig - vjmp/rsh - imp}
.param nvt = {idiode/gdiode}
.param isat = {idiode/(exp(vjmp/nvt) - 1)}

* Photocurrent, diode, shunt and series resistance
Iph neg junction {ig}
Bdiode junction neg i = {isat}*(exp(min(v(junction, neg)/{nvt}, 60)) - 1)
Rshunt junction neg {rsh}
Rseries junction pos {rs}
.ends pv_cell
