.subckt sarm inp inn clk comp vdd vss

* clock buffers
* clkb is light, clkd drives about 150 fF of tail, sink and precharge gates
xcb_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb_n clkb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd_p clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xcd_n clkd clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* inn sampler
* inf floats during a decision like the hold node, so kickback lands on both inputs as common mode.
* the switch opens on clk, one inverter delay before the core starts on clkd.
xsw_n inn clkb inf vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_p inn clk inf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 20 kohm, keeps inf tracking where the switch is off at low supply (0.8 to 1.05 V at ss_cold)
xrsw inn inf vss sky130_fd_pr__res_high_po W=0.35 L=20
* 0.91 pF, equal to the hold node in bline
xcinf inf vss sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2

* nmos input pair, 16 um2 each for 1.4 mV vth sigma a device
* low-vt, because the inputs sit at vdd - 0.96 V, which leaves a regular pair below threshold at ss_cold
* and the sinks and latch then set the offset.
xinn1 x1 inp sn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=32 nf=8 ad=4.64 as=5.80 pd=34.32 ps=42.90
xinn2 x2 inf sn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=32 nf=8 ad=4.64 as=5.80 pd=34.32 ps=42.90
* tail, about 0.26 mA, large against the sinks so they cost little gain at high common mode
xtailn sn clkd vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos input pair, 8 um2 each, carries the decision at the bottom of the input range
xinp1 x1 inp tp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xinp2 x2 inf tp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* always on, about 60 uA, and it draws nothing in precharge because x1 and x2 sit at vdd
xtailp tp vss vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode sinks
* each takes more than twice half the pmos tail at every corner, so x1 and x2 fall with the nmos pair off.
* 24 um2 keeps their mismatch under 0.3 mV at the input.
xsink1 x1 clkd vss vss sky130_fd_pr__nfet_01v8 L=6 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink2 x2 clkd vss vss sky130_fd_pr__nfet_01v8 L=6 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch, nmos 2 um2 for 2.8 mV sigma divided by the first-phase gain
* the pmos devices are low-vt, because a regular pmos at ss_cold turns on only after both outputs have
* sagged to about 0.6 V, where the latch regenerates with a time constant over 1 ns.
xlatn1 o1 o2 x1 vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatn2 o2 o1 x2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatp1 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatp2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge, minimum size
* sn is precharged too, so that the hold node returns to its level after every decision
xpre_o1 o1 clkd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_o2 o2 clkd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_x1 x1 clkd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_x2 x2 clkd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_sn sn clkd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters
* o1 and o2 must see the same load whatever the sr state, or the latch shows hysteresis.
* each pull-up is fed from the opposite output, so set or rst rises only after o1 and o2 have split
* by a pmos threshold, and a common-mode sag of both outputs cannot raise the two nor inputs together.
xset_p set o1 o2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_n set o1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrst_p rst o2 o1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_n rst o2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* nor sr latch, holds while clk is low
xq_n1 comp rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq_n2 comp compb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq_p1 q1 rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq_p2 comp compb q1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqb_n1 compb set vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqb_n2 compb comp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqb_p1 qb1 set vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb_p2 compb comp qb1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* route to the sequencer
cwcomp comp vss 10f
.ends
