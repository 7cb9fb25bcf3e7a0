* Jiant supply rejection bench: supply ripple referred to the input
.include ../cells/lnta.sp
.include rigs/psrr.sp
.end
