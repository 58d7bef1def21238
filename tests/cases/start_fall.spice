* plain start falling from 1.0 to 0.5 with a 100 ns time constant from 1 us: the same 0.3912 us
vforced forced 0 0.5
vstep a 0 pwl(0 1 1u 1 1.001u 0.5)
rfilter a plain 100k
cfilter plain 0 1p
.control
tran 1n 4u 0 1n
let sig = v(forced)
.include ../../benches/lib/start_op.inc
tran 1n 4u 0 1n
let sig = v(plain)
let start_from = 1e-6
.include ../../benches/lib/start_time.inc
print t_start_us
.endc
.end
