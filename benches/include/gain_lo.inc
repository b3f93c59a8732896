* low gain: gain_lo high, after the trim, which is the same in both modes
alter vgain_lo dc = $&vsup
