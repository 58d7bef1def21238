.subckt pdet rf detbuf atb en vbd vdd vss

* enable complement
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* supply switch for the whole block, under 50 mV drop at every corner
xsw vsw enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* tap on rfout
cwtap rf vss 3f
xctap g rf sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3

* gate bias from vbd, high-pass corner near 30 MHz
xrb vbd g vss sky130_fd_pr__res_high_po W=0.35 L=100

* square-law device, replica of the vbd diode
* its drain sits near vdd, so it carries about twice the diode's 10 uA
xmd d g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load, 4.9 kohm and 1 pF for about 120 mV of step and a 5 ns time constant
xrl vsw d vss sky130_fd_pr__res_high_po W=0.35 L=4
xcl d vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* follower to detbuf
xmf1 vsw d detbuf vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xms1 detbuf vbd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=44 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48
cwdetbuf detbuf vss 10f

* own follower for the test bus, so the 2 pF there never loads detbuf
xmf2 vsw d atbf vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xms2 atbf vbd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=44 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48

* test bus switch
xtgn atbf en atb vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgp atbf enb atb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cwatb atb vss 20f
.ends
