* ten clock edges at 10 ns plus 20 ns steps, 4 ns high, and an input difference from -10 mV to +10 mV
* over 200 ns, so the edges see -9, -7, ... +9 mV
vclk clk 0 pulse(0 1.8 10n 100p 100p 4n 20n)
rclk clk 0 1k
vdiff diff 0 pwl(0 -10m 200n 10m)
rdiff diff 0 1k
