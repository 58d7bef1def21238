Sequencer co-simulation: cycle timing and flags over three comp patterns

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../ip/seq.spice

.param vdd=1.8
vsupply vdd 0 {vdd}

* clock edges at 5 ns plus whole periods, test_en rises at 20 ns and falls at 400 ns
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50
vten test_en_source 0 pulse(0 {vdd} 20n 100p 100p 380n 1u)
rten test_en_source test_en 50
vcomp comp_source 0 pulse(0 {vdd} 260n 100p 100p 1u 2u)
rcomp comp_source comp 1k

xseq clk test_en comp inj_en sample cmp_clk det_en pass fail vdd 0 seq

* block inputs and wiring
cinj inj_en 0 20f
csample sample 0 20f
ccmp cmp_clk 0 20f
cdet det_en 0 30f
cpass pass 0 1p
cfail fail 0 1p

.control
set num_threads=1
save clk test_en comp inj_en sample cmp_clk det_en pass fail

* an operating point first, because the logic must survive analyses before each transient
op

* comp rises between the checks, giving PASS
tran 200p 420n
echo run = 1
.include seq_measure.inc

* comp already high at the pre-check, giving FAIL
alter @vcomp[pulse] = [ 0 1.8 200n 100p 100p 1u 2u ]
tran 200p 420n
echo run = 2
.include seq_measure.inc

* comp stuck low, giving FAIL
alter @vcomp[pulse] = [ 0 0 200n 100p 100p 1u 2u ]
tran 200p 420n
echo run = 3
.include seq_measure.inc
.endc
.end
