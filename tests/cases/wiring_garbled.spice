* a wiring resistor with a word for its value
.subckt garbled s
Rw0 s s__1 10
Rw1 s__1 s__2 ten
.ends garbled
