* gablo_core: the current-reused stack, as drawn (no inductors)

.subckt gablo_core tp tn gp gn ep en ifp ifn ibias vtune b0 b1 vlo vdd vss

* transconductor and its bias
xgm gp gn ep en cp cn ibias pref vdd vss gablo_gm

* bleed, taking 65% of the transconductor current from the rail
xbleed vdd cp cn pref nref gablo_bleed

* switching quad, gates from the tank
xquad tp tn vlo cp cn ip in vss gablo_quad

* oscillator, whose split pairs are the IF load at ip and in
xvco tp tn ip in vtune b0 b1 vlo vss gablo_vco

* IF buffer
xifbuf ip in ifp ifn vlo nref vdd vss gablo_ifbuf

.ends gablo_core
