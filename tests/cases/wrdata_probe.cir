wrdata format probe
v1 a 0 pwl(0 0 1u 1 2u -1)
r1 a 0 1k
.control
set num_threads=1 wr_singlescale wr_vecnames
tran 0.1u 2u
wrdata wrdata_probe.dat v(a) i(v1)
.endc
