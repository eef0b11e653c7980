# Records of the real-number model too long for CI, each printout kept in build/records

RECORDS_CONFIG := benches/records.toml
RECORDS_OUT := build/records
RECORDS_PARAMETERS := tests/cases/model_parameters_tt.txt
DRIFT_TEMPERATURES := -40,0,27,85,125
DRIFT_SUPPLIES := 1.62,1.8,1.98

.PHONY: model-records model-record-frequency model-record-mismatch model-record-drift model-record-enob

model-records: model-record-frequency model-record-mismatch model-record-drift

# ENOB against input frequency at 125 MS/s, on the committed tt parameters
model-record-frequency:
	@mkdir -p $(RECORDS_OUT)
	$(PYTHON) benches/model_records.py frequency $(RECORDS_PARAMETERS) > $(RECORDS_OUT)/frequency.txt
	cat $(RECORDS_OUT)/frequency.txt

# DNL, INL and ENOB of 16 mismatch samples at tt, each from its own block runs
model-record-mismatch: extracted
	@mkdir -p $(RECORDS_OUT)
	signoff sim $(RECORDS_CONFIG) model --corner tt --samples 16 --out build/signoff/records_mismatch \
		> $(RECORDS_OUT)/mismatch.txt 2>&1; status=$$?; cat $(RECORDS_OUT)/mismatch.txt; \
		cp build/signoff/records_mismatch/spec/table.md $(RECORDS_OUT)/mismatch_table.md; exit $$status

# Calibrated at 27 C and 1.8 V, converting at other temperatures and supplies, tt process
model-record-drift: extracted
	@mkdir -p $(RECORDS_OUT)
	signoff sim $(RECORDS_CONFIG) model --corner tt --samples 0 --at temp=$(DRIFT_TEMPERATURES) \
		--out build/signoff/records_temperature > $(RECORDS_OUT)/drift_runs.txt 2>&1
	signoff sim $(RECORDS_CONFIG) model --corner tt --samples 0 --at vdd=$(DRIFT_SUPPLIES) \
		--out build/signoff/records_supply >> $(RECORDS_OUT)/drift_runs.txt 2>&1
	$(PYTHON) benches/model_records.py drift-runs build/signoff/records_temperature build/signoff/records_supply \
		> $(RECORDS_OUT)/drift.txt
	cat $(RECORDS_OUT)/drift.txt

# The datasheet's plots, from the sign-off run's model bench and the frequency record
.PHONY: plots
plots:
	$(PYTHON) doc/plots.py build/signoff/comtaf $(RECORDS_OUT)/frequency.txt

# A coherent sine of 256 samples through the transistors after their own calibration, and the model's ENOB on
# the same sine, at tt, ss_cold and ff_hot
model-record-enob: extracted cosim
	@mkdir -p $(RECORDS_OUT)
	signoff sim $(RECORDS_CONFIG) enob_check --out build/signoff/records_enob > $(RECORDS_OUT)/enob.txt 2>&1; \
		status=$$?; cat $(RECORDS_OUT)/enob.txt; exit $$status
