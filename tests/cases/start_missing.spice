* no supply current vector: must fail
vforced forced 0 0.5
.control
tran 1n 4u 0 1n
.include ../../benches/lib/start_op.inc
print start_mean
.endc
.end
