* MUX2 A0 edges at 0.1 ns and 8 fF, for the second opinion on internal energy
.lib cornerMOSlv.lib mos_tt
.include NETLIST
.temp 25
vdd VDD 0 0.8
vss VSS 0 0
vs S 0 0
va1 A1 0 SIDE_A1
* one 0.1 ns (20 to 80 %) ramp up at 2 ns and one down at 12 ns
va0 A0 0 pwl(0 0 2n 0 2.16667n 0.8 12n 0.8 12.16667n 0)
xdut A0 A1 S Y VDD VSS CELL
cl Y 0 8f
.tran 1p 22n 0 5p
.meas tran qrise integ i(vdd) from=1n to=11n
.meas tran qfall integ i(vdd) from=11n to=21n
.meas tran ilow avg i(vdd) from=0.5n to=1.9n
.meas tran ihigh avg i(vdd) from=10n to=11.9n
.meas tran drise trig v(a0) val=0.4 rise=1 targ v(y) val=0.4 rise=1
.meas tran dfall trig v(a0) val=0.4 fall=1 targ v(y) val=0.4 fall=1
.end
