Akiden OIP3, two tones at 2.42 and 2.46 GHz, -30 and -36 dBm available each, low gain
.param gain_lo_set=1
.include $ROOT/benches/include/ip3_deck.inc
.end
