* Jiant wake bench: gain settling after enable
.include ../cells/lnta.sp
.param sleep_at_s=10u sleep_s=1u stop_s=3u
.include rigs/wake.sp
.end
