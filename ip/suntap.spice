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

* wire loads between blocks until the top level is drawn
* floorplan: rfin, lsrc and tone pads on the left edge with the injector between the tone and rfin pads, the core
* beside them, ld above the core with the detector at its side, the bias below the core, the self-test logic,
* baseline and comparator to the right. Lengths are routes on that plan, each over field at the kit's area and
* fringe figures (m2 17.5 aF/um2 and 37.8 aF/um a side, m3 12.4 and 41.0, m4 8.4 and 36.7). detbuf, hold and
* atb carry their routes inside their blocks.
* rfin: 20 um pad to gate plate and 15 um to the injector, 1 um of m4, kept short since s11 moves 0.03 dB a fF
cwrfin rfin vss 2.9f
* lsrc: 20 um of 4 um m3 to the pad, wide for the core's 10 mA
cwlsrc lsrc vss 2.6f
* rfout: 30 um to ld, 40 um to the detector tap, 60 um to the output pin, 2 um of m4
cwrfout rfout vss 11.7f
* bias lines, 0.5 um of m2: vbg and vcas 50 um to the core, vbd 150 um to the detector
cwvbg vbg vss 4.2f
cwvcas vcas vss 4.2f
cwvbd vbd vss 12.6f
* tone: 20 um of 1 um m3 from its pad to the injector
cwtone tone vss 1.9f
* logic, 0.5 um of m2: inj_en 200 um to the injector, the other controls 100 um, comp 50 um
cwinjen inj_en vss 16.9f
cwsample sample vss 8.4f
cwcmpclk cmp_clk vss 8.4f
cwdeten det_en vss 8.4f
cwcomp comp vss 4.2f
* pins to their blocks, 100 um of 0.5 um m2
cwvref vref vss 8.4f
cwclk clk vss 8.4f
cwtesten test_en vss 8.4f
cwpass pass vss 8.4f
cwfail fail vss 8.4f
.ends
