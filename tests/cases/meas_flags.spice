* flag decoding: test enable at 40 ns, post-check at 300 ns, flags from 340 ns, judged to 390 ns
vp1 p1 0 pwl(0 0 340n 0 340.2n 1.8)
vf1 f1 0 0
vp2 p2 0 0
vf2 f2 0 pwl(0 0 340n 0 340.2n 1.8)
vp3 p3 0 pwl(0 0 340n 0 340.2n 1.8)
vf3 f3 0 pwl(0 0 340n 0 340.2n 1.8)
vp4 p4 0 pwl(0 0 200n 0 200.2n 1.8 210n 1.8 210.2n 0)
vf4 f4 0 pwl(0 0 340n 0 340.2n 1.8)
vp5 p5 0 0
vf5 f5 0 0
vp6 p6 0 pwl(0 0 340n 0 340.2n 1.8 370n 1.8 370.2n 0)
vf6 f6 0 0
rp1 p1 0 1k
rf1 f1 0 1k
rp2 p2 0 1k
rf2 f2 0 1k
rp3 p3 0 1k
rf3 f3 0 1k
rp4 p4 0 1k
rf4 f4 0 1k
rp5 p5 0 1k
rf5 f5 0 1k
rp6 p6 0 1k
rf6 f6 0 1k
.control
tran 0.1n 400n
let flag_half = 0.9
let flag_from = 40e-9
let flag_after = 300e-9
let flag_until = 390e-9

let vpass = v(p1)
let vfail = v(f1)
.include ../../benches/lib/flags.inc
let pass_ok_1 = pass_ok
let fail_ok_1 = fail_ok
let flag_time_1 = flag_time

let vpass = v(p2)
let vfail = v(f2)
.include ../../benches/lib/flags.inc
let pass_ok_2 = pass_ok
let fail_ok_2 = fail_ok
let flag_time_2 = flag_time

let vpass = v(p3)
let vfail = v(f3)
.include ../../benches/lib/flags.inc
let pass_ok_3 = pass_ok
let fail_ok_3 = fail_ok

let vpass = v(p4)
let vfail = v(f4)
.include ../../benches/lib/flags.inc
let pass_ok_4 = pass_ok
let fail_ok_4 = fail_ok
let flag_time_4 = flag_time

let vpass = v(p5)
let vfail = v(f5)
.include ../../benches/lib/flags.inc
let pass_ok_5 = pass_ok
let fail_ok_5 = fail_ok
let flag_time_5 = flag_time

let vpass = v(p6)
let vfail = v(f6)
.include ../../benches/lib/flags.inc
let pass_ok_6 = pass_ok

let flag_until = 360e-9
.include ../../benches/lib/flags.inc
let pass_ok_7 = pass_ok

print pass_ok_1 fail_ok_1 flag_time_1 pass_ok_2 fail_ok_2 flag_time_2 pass_ok_3 fail_ok_3
print pass_ok_4 fail_ok_4 flag_time_4 pass_ok_5 fail_ok_5 flag_time_5 pass_ok_6 pass_ok_7
.endc
.end
