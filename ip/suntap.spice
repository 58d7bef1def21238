* SUNTAP top level: connects the leaf blocks

.include lna_core.spice
.include lna_bias.spice
.include ind_ld.spice
.include tone_inj.spice
.include pdet.spice
.include bline.spice
.include sarm.spice
.include decap.spice
.include seq.spice

.subckt suntap rfin lsrc rfout tone test_en clk vref atb pass fail vdd vss
xcore rfin lsrc rfout vbg vcas vdd vss lna_core
xbias vbg vcas vbd vdd vss lna_bias
xld vdd rfout vss ind_ld
xinj tone rfin inj_en vdd vss tone_inj
xdet rfout detbuf atb det_en vbd vdd vss pdet
xbline detbuf hold vref sample vdd vss bline
xcmp hold detbuf cmp_clk comp vdd vss sarm
xseq clk test_en comp inj_en sample cmp_clk det_en pass fail vdd vss seq
xdecap vdd vss decap
.ends
