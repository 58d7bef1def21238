* tone level by RF-port equivalence: half the reference amplitude is -36.02 dBm, and the generator must double
r1 a 0 1
v1 a 0 1
.control
op
let tone_amp = 0.1
let tone_ref = 0.2
let tone_gen = 0.3
.include ../../benches/lib/tone.inc
print tone_dbm tone_cal
.endc
.end
