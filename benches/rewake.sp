* Jiant rewake bench: gain settling after enable returns from a short power-down
.include ../cells/lnta.sp
.param sleep_at_s=1.3u sleep_s=200n stop_s=4.4u
.include rigs/wake.sp
.end
