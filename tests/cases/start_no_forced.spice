* start time with no forced start before it: must fail
vplain plain 0 0.5
.control
tran 1n 4u 0 1n
let sig = v(plain)
let start_from = 1e-6
.include ../../benches/lib/start_time.inc
print t_start_us
.endc
.end
