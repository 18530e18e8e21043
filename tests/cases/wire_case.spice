* two cmim plates whose bottom plates are joined by a wire
.subckt wire_case top1 top2
XC1 top1 bot cap_cmim w=10u l=10u m=1
XC2 top2 bot cap_cmim w=10u l=10u m=1
.ends
