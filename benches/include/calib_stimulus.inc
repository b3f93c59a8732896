.include clock.inc

* controller in d_cosim behind kit buffers
Xsar vdd 0 clk rst_n cmp b0 b1 b2 b3 b4 half akiden_sar_io
