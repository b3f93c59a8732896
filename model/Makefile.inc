# behavioural model

MODEL_OSDI := build/model/akiden.osdi
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: model model-fits model-records model-plots

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/akiden.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# model bench at each corner; the fitted terms stay in build/model/CORNER
# --corner also judges the code and quantisation rows at corners they do not name, so signoff's
# status is not the test here: every corner must leave its terms.
model-fits: setup layout
	@mkdir -p build/model
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/model/$$corner \
	    > build/model/$$corner.log 2>&1; \
	  test -s build/model/$$corner/spec/model/$$corner/terms.txt \
	    || { tail -n 20 build/model/$$corner.log; exit 1; }; \
	  tail -n 4 build/model/$$corner.log; \
	done

# AM-AM and AM-PM to 5 dB past P1dB, two-tone sweep and midpoint against code, from the model
model-records: model model-fits
	python3 -m model.records build/model $(MODEL_CORNERS) | tee build/model/records.md

model-plots: setup
	python3 -m model.plots build/model $(MODEL_CORNERS)
	cp build/model/model_amam.png build/model/model_two_tone.png build/model/model_mid.png doc/
