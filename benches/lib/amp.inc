* amplitude of sig at f0 over amp_from to amp_to, a whole number of periods
let amp_c = sig*cos(2*pi*f0*time)
let amp_s = sig*sin(2*pi*f0*time)
meas tran amp_ci integ amp_c from=$&amp_from to=$&amp_to
meas tran amp_si integ amp_s from=$&amp_from to=$&amp_to
let amp = 2*sqrt(amp_ci^2 + amp_si^2)/(amp_to - amp_from)
