SUNTAP inputs for the noise figure with induced gate noise on M1 at 1.5 GHz, .noise and ac estimate

.include ../ip/suntap.spice
.include board.spice

xdut rfin lsrc rfout tone test_en clk vref atb pass fail vdd vss suntap
xrf port1 rfin lsrc vss board_rf
xsupply supply vdd board_vdd
xload rfout atb pass fail vss board_load
xtonepad tone vss board_tone
xgnd vss board_vss

vsupply supply 0 {vdd}

* 50 ohm source, and the output port as a noiseless 50 ohm load behind a dc block
vsource source 0 dc 0 ac 1
rsource source port1 50
cblock rfout port2 100n
rport2 port2 0 50 noisy=0

* test pins idle: tone terminated, clock and test enable low
rtone tone 0 50
rclk clk 0 50
rten test_en 0 50
vvref vrefgen 0 0.175
rvref vrefgen vref 50

* unit currents from m1's own gate and drain to its source, behind the extracted gate and strap resistance.
* the node names are those of the reduced extraction, where m1's fingers are one device behind its gate correction
* and m1's body group is joined with m2's
igate xdut.xcore.rfin__xm1_channel xdut.xcore.lsrc__xm1_s dc 0 ac 0
idrain xdut.xcore.casn__xm1_d xdut.xcore.lsrc__xm1_s dc 0 ac 0

* copy of m1 on its own nodes, for the drain conductance at zero drain voltage
xcopy dcopy gcopy 0 bcopy sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=120 mult=120 ad=0.66 as=0.66 pd=4.33 ps=4.33
vcopyg gcopy 0 dc 0.8
vcopyd dcopy 0 dc 0.5
vcopyb bcopy 0 dc 0

.control
set num_threads=1

* m1 at its bias
op
let vgs1_v = v(xdut.xcore.rfin__xm1_channel) - v(xdut.xcore.lsrc__xm1_s)
let vds1_v = v(xdut.xcore.casn__xm1_d) - v(xdut.xcore.lsrc__xm1_s)
let vbs1_v = v(xdut.xcore.vss__xm1_b_xm2_b) - v(xdut.xcore.lsrc__xm1_s)
let id1_a = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
let gm1_s = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
let cgs1_f = abs(@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[cgs])
let cgso1_f = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[cgso]
if id1_a < 1e-3
  echo "Error: nf_induced.spice: M1 carries under 1 mA, the bias did not start"
  quit 1
end
print vgs1_v vds1_v vbs1_v id1_a gm1_s cgs1_f cgso1_f

* the copy must match m1 at m1's bias before its zero-drain conductance stands for m1's
alter vcopyg dc = vgs1_v
alter vcopyd dc = vds1_v
alter vcopyb dc = vbs1_v
op
let gm_copy_s = @m.xcopy.msky130_fd_pr__nfet_01v8[gm]
print gm_copy_s
alter vcopyd dc = 0
op
let gd0_s = @m.xcopy.msky130_fd_pr__nfet_01v8[gds]
print gd0_s

* noise, with a summary point so that each device's generators are kept. the holistic model (tnoimod 1)
* puts a share of the channel noise on the source resistance, so its rs generator is printed beside id
noise v(port2) vsource lin 1 1.5g 1.5g 1
let found = 0
let found = length(onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.id)
if found = 0
  echo "Error: nf_induced.spice: no channel noise of M1 in the noise plot"
  quit 1
end
let inoise_v = inoise_spectrum
let onoise_v = onoise_spectrum
let m1_onoise_v = onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.id
let m1_rs_onoise_v = onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.rs
print inoise_v onoise_v m1_onoise_v m1_rs_onoise_v
.include lib/nf.inc
print source_kelvin source_ohm

* transfers to the output: from the source, then from unit currents at m1
ac lin 1 1.5g 1.5g
let gain_re = real(v(port2))
let gain_im = imag(v(port2))
print gain_re gain_im
alter @vsource[acmag] = 0
alter @igate[acmag] = 1
ac lin 1 1.5g 1.5g
let zg_re = real(v(port2))
let zg_im = imag(v(port2))
print zg_re zg_im
alter @igate[acmag] = 0
alter @idrain[acmag] = 1
ac lin 1 1.5g 1.5g
let zd_re = real(v(port2))
let zd_im = imag(v(port2))
print zd_re zd_im
.endc

.end
