# Design review runs outside CI, each corner's printout and log kept in build/review

REVIEW_CONFIG := benches/review.toml
REVIEW_OUT := build/review
REVIEW_CROSSINGS := ff_cold ss_hot ss_hot_hv ff_cold_high ss_hot_high

# Every corner runs even after a failure, and the target fails at the end if any corner did.
# A deck leaves run.log and a command bench command.log.
# $(1) bench, $(2) corners, $(3) more options
define review_run
	@mkdir -p $(REVIEW_OUT); \
	failed=""; \
	for corner in $(2); do \
	  echo "signoff sim $(REVIEW_CONFIG) $(1) --corner $$corner --samples 0 $(3)"; \
	  signoff sim $(REVIEW_CONFIG) $(1) --corner $$corner --samples 0 $(3) > $(REVIEW_OUT)/$(1)_$$corner.txt 2>&1 \
	    || failed="$$failed $$corner"; \
	  cat $(REVIEW_OUT)/$(1)_$$corner.txt; \
	  folder=build/signoff/review.sim.$(1)/spec/$(1)/$$corner; \
	  log=$$folder/run.log; \
	  if [ -f $$folder/command.log ]; then log=$$folder/command.log; fi; \
	  cp $$log $(REVIEW_OUT)/$(1)_$$corner.log || failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "$(1) failed at:$$failed"; exit 1; fi
endef

.PHONY: review-r1 review-r7 review-r5

review-r1:
	$(call review_run,review_r1,tt ss_cold ff_hot)

review-r7:
	$(call review_run,review_r7,tt ss_cold ff_hot)

review-r5:
	$(call review_run,review_r5,tt ss_cold ff_cold,--schematic)

.PHONY: review-comparator review-crossings review-cal-mismatch review-blocks

review-comparator:
	$(call review_run,comparator,tt ss_cold ff_hot)
	signoff sim $(REVIEW_CONFIG) comparator_offset --corner tt --samples 12

# The calibration at the seven crossings of signoff/crossings.toml, side by side
review-crossings:
	@mkdir -p $(REVIEW_OUT)
	signoff sim $(REVIEW_CONFIG) cal --corner ff_cold,ss_hot,ff_hot_low,ss_cold_high,ss_hot_high,ff_cold_high,ss_hot_hv \
		--samples 0 --out build/signoff/review_crossings > $(REVIEW_OUT)/cal_crossings.txt 2>&1; status=$$?; \
		cat $(REVIEW_OUT)/cal_crossings.txt; exit $$status

# The calibration and the trim search with four mismatch samples at tt, each sample's core drawn alike in both
review-cal-mismatch:
	@mkdir -p $(REVIEW_OUT)
	signoff sim $(REVIEW_CONFIG) cal --corner tt --samples 4 --out build/signoff/review_cal_mismatch \
		> $(REVIEW_OUT)/cal_mismatch.txt 2>&1; status=$$?; cat $(REVIEW_OUT)/cal_mismatch.txt; exit $$status

# Each block's shortest bench once at every crossing; make -k carries on past a failing bench
review-blocks:
	$(call review_run,linearity,$(REVIEW_CROSSINGS))
	$(call review_run,review_phases,$(REVIEW_CROSSINGS))
	$(call review_run,comparator,$(REVIEW_CROSSINGS))
	$(call review_run,comparator_offset,$(REVIEW_CROSSINGS))
