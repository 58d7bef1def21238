* forced start at 1.0 until 2.9 us, then 0.5: the mean over the last microsecond is 0.5, over two it would be 0.73
vforced forced 0 pwl(0 0 0.5u 1 2.9u 1 2.95u 0.5)
.control
tran 1n 4u 0 1n
let sig = v(forced)
.include ../../benches/lib/start_op.inc
let start_mean_copy = $start_operating
print start_mean_copy
.endc
.end
