* a top cell with lumped inductors for the port tests

.subckt gablo rfp rfn ifp ifn ibias vtune b0 b1 vlo vdd vss
xcore tp tn gp gn ep en ifp ifn ibias vtune b0 b1 vlo vdd vss gablo_core
ltp tp tpr 0.5n
rtp tpr vdd 2
ltn tnr tn 0.5n
rtn tnr vdd 2
ktank ltp ltn 0.6
lgp rfp gpr 1n
rgp gpr gp 5
lgn rfn gnr 1n
rgn gnr gn 5
lsp ep epr 0.2n
rsp epr vss 1
lsn en enr 0.2n
rsn enr vss 1
.ends gablo
