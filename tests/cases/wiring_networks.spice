* Wiring networks with known resistance, named as Magic's resistance extraction names them
.subckt networks s p b q t i n
* series, 10 and 30
Rw0 s s__1 10
Rw1 s__1 s__2 30
* parallel, 10 and 40
Rw2 p p__1 10
Rw3 p p__1 40
* bridge, sides 10 and 20 from b, 30 and 40 to b__e, 50 across
Rw4 b b__c 10
Rw5 b b__d 20
Rw6 b__c b__e 30
Rw7 b__d b__e 40
Rw8 b__c b__d 50
* balanced bridge, 10 + 20 beside 30 + 60, whatever is across
Rw9 q q__c 10
Rw10 q__c q__e 20
Rw11 q q__d 30
Rw12 q__d q__e 60
Rw13 q__c q__d 1k
* two ends that meet, 10 and 10, then 5 to t
Rw14 t__1 t__m 10
Rw15 t__2 t__m 10
Rw16 t__m t 5
* two islands
Rw17 i i__1 5
Rw18 i__2 i__3 5
* no wiring
Cw0 n 0 1f
.ends networks
