* Transmission-gate MUX2 A0 to Y delays at 0.1 ns slew, slow corner
.lib cornerMOSlv.lib mos_ss
.include NETLIST
.temp -40
vdd VDD 0 0.72
vss VSS 0 0
vs S 0 0
va1 A1 0 SIDE_A1
* one 0.1 ns (20 to 80 %) ramp up at 2 ns and one down at 12 ns
va0 A0 0 pwl(0 0 2n 0 2.16667n 0.72 12n 0.72 12.16667n 0)
xdut A0 A1 S Y VDD VSS CELL
cl Y 0 LOAD
.tran 1p 22n 0 5p
.meas tran drise trig v(a0) val=0.36 rise=1 targ v(y) val=0.36 rise=1
.meas tran dfall trig v(a0) val=0.36 fall=1 targ v(y) val=0.36 fall=1
.end
