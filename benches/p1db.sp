* Jiant compression bench: gain at 500 MHz for one source amplitude
.include ../cells/lnta.sp
.include rigs/p1db.sp
.end
