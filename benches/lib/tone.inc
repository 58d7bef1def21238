* tone at the core by RF-port equivalence, and the generator amplitude that makes it -30 dBm
let tone_dbm = -30 + 20*log10(tone_amp/tone_ref)
let tone_cal = tone_gen*tone_ref/tone_amp
