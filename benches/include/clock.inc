* 10 MHz clock through 50 ohm with 1 ns edges, first rising edge at 50 ns
* Its high level follows the supply, so no pin is driven above vdd while the supply ramps.
Vclkunit clkunit 0 pulse(0 1 50n 1n 1n 49n 100n)
Bclkgen clkgen 0 V = v(clkunit)*v(vdd)
Rclk clkgen clk 50
