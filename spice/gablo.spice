* gablo: the core with its lumped inductors

* The inductors are not drawn. Each is a lumped model whose series
* resistance gives the stated Q at 8 GHz (R = 2 pi 8 GHz L / Q).
*
*   tank  centre-tapped, 1.1 nH differential, Q 12: two 0.367 nH halves
*         coupled with k = 0.5 (flux adds for a differential current),
*         2.30 ohm each, centre tap at vdd
*   Lg    1.35 nH, Q 10: 6.79 ohm, one a side
*   Ls    0.15 nH, Q 10: 0.754 ohm, one a side

.subckt gablo rfp rfn ifp ifn ibias vtune b0 b1 vlo vdd vss

xcore tp tn gp gn ep en ifp ifn ibias vtune b0 b1 vlo vdd vss gablo_core

* tank
ltp tp tpr 0.367n
rtp tpr vdd 2.30
ltn tnr tn 0.367n
rtn tnr vdd 2.30
ktank ltp ltn 0.5

* base inductors
lgp rfp gpr 1.35n
rgp gpr gp 6.79
lgn rfn gnr 1.35n
rgn gnr gn 6.79

* degeneration
lsp ep epr 0.15n
rsp epr vss 0.754
lsn en enr 0.15n
rsn enr vss 0.754

.ends gablo
