SUNTAP input device width sweep at the design current, lg retuned for every width

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ind_ld.spice
.include board.spice

.param vdd=1.8
.param fingers=160
.param core_current=9.3m
.param vcas_dc=1.32

* lna_core with m1 and m2 scaled by the finger count
.subckt core_sweep rfin lsrc rfout vbg vcas vdd vss
xrbias vbg rfin vss sky130_fd_pr__res_high_po w=0.69 l=41
xrgate rfin gate sky130_fd_pr__res_generic_po w={0.25*fingers+0.056} l=0.555
xm1 casn gate lsrc vss sky130_fd_pr__nfet_01v8 L=0.15 W={4*fingers} nf={fingers}
+ ad={fingers/2*1.16} as={(fingers/2+1)*1.16} pd={fingers*4.29} ps={(fingers+2)*4.29}
xm2 rfout vcas casn vss sky130_fd_pr__nfet_01v8 L=0.15 W={8*fingers} nf={2*fingers}
+ ad={fingers*1.16} as={(fingers+1)*1.16} pd={2*fingers*4.29} ps={(2*fingers+2)*4.29}
xcvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrload vdd rfout sky130_fd_pr__res_generic_po w=10 l=28
cwgate gate vss 15f
cwlsrc lsrc vss 10f
cwcasn casn vss 10f
cwout rfout vss 20f
.ends

* full-size cascoded replica fed with the design current, so m1 carries it at every width
.subckt bias_sweep vbg vcas vss
irep 0 vbg {core_current}
xr2 vbg vcas nrep vss sky130_fd_pr__nfet_01v8 L=0.15 W={8*fingers} nf={2*fingers}
+ ad={fingers*1.16} as={(fingers+1)*1.16} pd={2*fingers*4.29} ps={(2*fingers+2)*4.29}
xr1 nrep vbg vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={4*fingers} nf={fingers}
+ ad={fingers/2*1.16} as={(fingers/2+1)*1.16} pd={fingers*4.29} ps={(fingers+2)*4.29}
cbg vbg vss 100n
.ends

xcore rfin lsrc rfout vbg vcas vdd vss core_sweep
xbias vbg vcas vss bias_sweep
vcas vcas 0 {vcas_dc}
xld vdd rfout vss ind_ld
cinj rfin vss 70f
cdet rfout vss 40f
cdecap vdd vss 20p
xrf port rfin lsrc vss board_rf
xsupply supply vdd board_vdd
xload rfout atb pass fail vss board_load
vsupply supply 0 {vdd}
xgnd vss board_vss

* 50 ohm source, noiseless 50 ohm load behind a dc block
vsource src 0 dc 0 ac 1
rsource src port 50
cblock rfout p2 100n
rport2 p2 0 50 noisy=0

.control
set num_threads=1
echo "| fingers | w_um | lg_nh | re_zin_ohm | s11_db | gain_db | nf_db |"
echo "|---|---|---|---|---|---|---|"
foreach fingers 80 100 120 140 160 180 200 240
  alterparam fingers = $fingers
  set lg_now = 12n

* newton steps on lg, which the input reactance follows linearly
  foreach step 1 2 3
    alterparam lg = $lg_now
    reset
    ac lin 1 1.5g 1.5g
    let zin = 50*v(port)/(v(src) - v(port))
    let lg_next = $lg_now - imag(zin)/(2*pi*1.5e9)
    set lg_now = $&lg_next
  end
  let re_zin = real(zin)
  let s11_db = db((zin - 50)/(zin + 50))
  let gain_db = db(2*v(p2)/v(src))
  let lg_nh = $lg_now*1e9
  set re_zin = $&re_zin
  set s11_db = $&s11_db
  set gain_db = $&gain_db
  set lg_nh = $&lg_nh

  noise v(p2) vsource lin 1 1.5g 1.5g
  .include lib/nf.inc
  let w_um = 4*$fingers
  echo "| $fingers | $&w_um | $lg_nh | $re_zin | $s11_db | $gain_db | $&nf_db |"
end
.endc
.end
