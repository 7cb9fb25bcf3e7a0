* Jiant ports bench: pin impedances, input level and reverse isolation
.include ../cells/lnta.sp
.include rigs/ports.sp
.end
