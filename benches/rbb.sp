* Jiant baseband-impedance bench: transconductance into 50 pF and rbb per node
.include ../cells/lnta.sp
.include rigs/function_rbb.sp
.end
