* 10 MHz clock through 50 ohm with 1 ns edges, first rising edge at 50 ns
Vclkgen clkgen 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clkgen clk 50
