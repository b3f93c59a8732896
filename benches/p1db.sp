Akiden output P1dB, stepped-amplitude transient at 2.44 GHz, high gain
.param gain_lo_set=0 drive=1
.include $ROOT/benches/include/p1db_deck.inc
.end
