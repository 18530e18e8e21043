* a wiring resistor cut short after its first node
.subckt cut s
Rw0 s s__1 10
Rw1 s__1
.ends cut
