* Jiant noise split bench: noise figure contributions by device group
.include ../cells/lnta.sp
.include rigs/noise_split.sp
.end
