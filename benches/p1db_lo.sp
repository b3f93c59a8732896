Akiden output P1dB, stepped-amplitude transient at 2.44 GHz, low gain
* 6 dB more drive, -29 to +4 dBm available, since the gain is 6 dB lower and M3 goes class AB
* before the stage compresses
.param gain_lo_set=1 drive=2
.include $ROOT/benches/include/p1db_deck.inc
.end
