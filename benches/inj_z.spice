SUNTAP injector alone: series impedance at 1.5 GHz when on, and its load on the core input when off

.include ../ip/tone_inj.spice
.include board.spice

vsupply vdd 0 {vdd}

* enable through a kit buffer, as the sequencer drives it
venable enable 0 {vdd}
renable enable enablein 1k
xenable enablein 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* tone generator into the pad
vtone etone 0 dc 0 ac 1
rtone etone tone 50
xtone tone 0 board_tone

* core input held at ac ground, so its source carries the injected current
vcore core 0 dc 0 ac 0

xdut tone core en vdd 0 tone_inj

.control
set num_threads=1
save v(tone) v(core) v(etone) i(vcore)
.include lib/inj_z.inc
.endc

.end
