* A small tank named as Magic's resistance extraction names it: couplers, two
* varactor fingers on gvp and one on gvn, a bank switch a side (the n one
* written source first), and the bulk of the p switch 100 ohm off its source
.subckt tank tp tn vtune b0 vss
XCp tp gvp__c cap_cmim w=19u l=19u
XCn tn gvn cap_cmim w=19u l=19u
Xvp1 vtune__p1 gvp vtune__p2 vss__b1 sg13_lv_nmos w=6u l=0.5u
Xvp2 vtune__p2 gvp__g vtune__p3 vss__b1 sg13_lv_nmos w=6u l=0.5u
Xvn1 vtune__n1 gvn__g vtune__n1 vss__b2 sg13_lv_nmos w=6u l=0.5u
XCbp tp d0p__c cap_cmim w=8u l=8u
XCbn tn d0n__c cap_cmim w=8u l=8u
Xsp d0p__d b0 vss__sp vss__b3 sg13_lv_nmos w=5u l=0.13u
Xsn vss__sn b0 d0n__d vss__b4 sg13_lv_nmos w=5u l=0.13u
Xpair tp__d tn ip vss__b5 sg13_lv_nmos w=4u l=0.13u
Rw0 gvp__c gvp 2
Rw1 gvp gvp__g 4
Rw2 vtune__p1 vtune__p2 3
Rw3 vtune__p2 vtune__p3 3
Rw4 vtune__p2 vtune 10
Rw5 vtune vtune__n1 20
Rw6 gvn__g gvn 3
Rw7 d0p__c d0p__d 1
Rw8 vss__sp vss 7
Rw9 vss vss__sn 11
Rw10 vss__b3 vss 100
Rw11 d0n__d d0n__c 2
Rw12 tp tp__d 0.5
.ends tank
