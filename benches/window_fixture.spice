.include supplies.spice

* BIAS
ibnw bnw 0 10u

* CLOCK
* Rises at 1 ns and falls at 6 ns in each 10 ns period.
vclksrc clkin 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk clkin clk 50

.include window_registers.spice
