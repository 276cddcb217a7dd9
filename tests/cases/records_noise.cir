* Known input-referred noise spectrum
* r1 and r2 halve the source into c1, and r3 adds white noise after the pole.
vsrc in 0 dc 0 ac 1
r1 in mid 1k
r2 mid 0 1k
c1 mid 0 1n
r3 mid out 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsrc dec 20 1e4 1e8 1
setplot noise1
let en_nv = 1e9*inoise_spectrum
let onoise_nv = 1e9*onoise_spectrum
wrdata records_noise.txt en_nv onoise_nv
.endc
.end
