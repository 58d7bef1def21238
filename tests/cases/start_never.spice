* a plain start that stays at zero never starts: the whole 3 us after start_from
vforced forced 0 0.5
vplain plain 0 0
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
