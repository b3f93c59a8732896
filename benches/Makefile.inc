# long transistor records

RECORDS := benches/records.toml

.PHONY: spur

# 10 MHz clock spur beside the carrier at tt, clock running after the calibration; the log is build/spur.log
spur: setup sar-gates layout
	@mkdir -p build
	signoff sim $(RECORDS) spur --corner tt --out build/spur/tt 2>&1 | tee build/spur.log
