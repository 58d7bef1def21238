let flags = v(pass) + v(fail)
let outputs = v(inj_en) + v(sample) + v(cmp_clk) + v(det_en) + flags
meas tran clk_first when v(clk)=0.9 rise=1
meas tran test_en_rise when v(test_en)=0.9 rise=1
meas tran outputs_idle max outputs from=0 to=20n

meas tran det_en_rise when v(det_en)=0.9 rise=1
meas tran det_en_end find v(det_en) at=395n
meas tran det_en_area integ v(det_en) from=0 to=400n
meas tran sample_rise when v(sample)=0.9 rise=1
meas tran sample_fall when v(sample)=0.9 fall=1
meas tran sample_area integ v(sample) from=0 to=400n
meas tran cmp_rise1 when v(cmp_clk)=0.9 rise=1
meas tran cmp_fall1 when v(cmp_clk)=0.9 fall=1
meas tran cmp_rise2 when v(cmp_clk)=0.9 rise=2
meas tran cmp_fall2 when v(cmp_clk)=0.9 fall=2
meas tran cmp_area integ v(cmp_clk) from=0 to=400n
meas tran inj_rise when v(inj_en)=0.9 rise=1
meas tran inj_fall when v(inj_en)=0.9 fall=1
meas tran inj_area integ v(inj_en) from=0 to=400n

meas tran flag_rise when flags=0.9 rise=1
meas tran flags_early max flags from=0 to=345n
meas tran pass_max max v(pass) from=0 to=400n
meas tran fail_max max v(fail) from=0 to=400n
meas tran pass_end find v(pass) at=395n
meas tran fail_end find v(fail) at=395n
meas tran outputs_reset max outputs from=410n to=420n
