SUNTAP test-tone attenuation, rf port over tone port to rfout

.include ../ip/lna_core.spice
.include ../ip/lna_bias.spice
.include ../ip/ind_ld.spice
.include ../ip/tone_inj.spice
.include ../ip/pdet.spice
.include ../ip/decap.spice
.include board.spice

* supply
vsupply supply 0 {vdd}
xvdd supply vdd board_vdd

* rf generator
vrf erf 0 dc 0 ac 1
rrf erf port 50
xrf port rfin lsrc vss board_rf

* tone generator into the bare pad
vtone etone 0 dc 0 ac 1
rtone etone tone 50
xtone tone vss board_tone
xgnd vss board_vss

* injector held on through a kit buffer
vinj injsrc 0 {vdd}
rinj injsrc injin 1k
xinjbuf injin vss vss vdd vdd inj_en sky130_fd_sc_hd__buf_2

* rf path with the detector off
xcore rfin lsrc rfout vbg vcas vdd vss lna_core
xbias vbg vcas vbd vdd vss lna_bias
xld vdd rfout vss ind_ld
xinj tone rfin inj_en vdd vss tone_inj
xdet rfout detbuf atb vss vbd vdd vss pdet
xdecap vdd vss decap
xload rfout atb 0 0 vss board_load

.control
set num_threads=1
save v(rfout) v(erf) v(etone)
.include lib/atten.inc
.endc

.end
