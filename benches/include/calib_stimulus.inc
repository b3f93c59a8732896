* 10 MHz clock through 50 ohm with 1 ns edges, first rising edge at 50 ns
Vclkgen clkgen 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clkgen clk 50

* controller in d_cosim behind kit buffers
Xsar vdd 0 clk rst_n cmp b0 b1 b2 b3 b4 half akiden_sar_io
