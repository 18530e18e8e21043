* a wiring resistor between two nets
.subckt crossed s p
Rw0 s s__1 10
Rw1 s__1 p__1 10
.ends crossed
