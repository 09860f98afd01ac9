# =============================================================================
# decision.mk    Design runs of the sub-ADC decisions in the stage
# =============================================================================
# Each sweep runs the stage testbench a few times at one corner. Results are
# recorded in doc/runs/decision.rst; delete a folder to run it again.

DECISION_OUT     ?= build/design/decision
DECISION_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot
DECISION_NEAR    ?= ss_cold ss_hot
DECISION_SWEEP   := $(PYTHON) design/decision_sweep.py
comma            := ,
space            := $(empty) $(empty)
DECISION_LIST     = $(subst $(space),$(comma),$(strip $(DECISION_CORNERS)))

# Each sweep's table is kept when a later target is what was asked for
.PRECIOUS: $(DECISION_OUT)/%.csv

# Search ranges of the first run, 25 mV either side of the ideal thresholds.
# A threshold outside them stops its sweep with an error.
DECISION_RANGE   ?= --high 0.1 0.15 --low -0.15 -0.1

.PHONY: decision decision-thresholds decision-common-mode decision-near decision-amplify \
	decision-step

decision: decision-thresholds decision-common-mode decision-near decision-amplify decision-step

# -----------------------------------------------------------------------------
# In-stage thresholds
# -----------------------------------------------------------------------------
# Brackets of 0.6 mV, and of 0.05 mV at the corners of the near-threshold runs

decision-thresholds: $(foreach corner,$(DECISION_CORNERS),$(DECISION_OUT)/threshold_$(corner)/thresholds.csv)

$(DECISION_OUT)/threshold_%/thresholds.csv: build/pmc/pmc.spice
	$(DECISION_SWEEP) threshold --corner $* --out $(@D) $(DECISION_RANGE) \
		--tolerance $(if $(filter $*,$(DECISION_NEAR)),0.05,0.6)

# Input common mode 50 mV below and above VCM, brackets of 3 mV. The
# redundancy budget leaves 12 mV of shift once offset and aperture are taken.
decision-common-mode: $(foreach corner,$(DECISION_CORNERS),\
	$(DECISION_OUT)/common_below_$(corner)/thresholds.csv $(DECISION_OUT)/common_above_$(corner)/thresholds.csv)

$(DECISION_OUT)/common_below_%/thresholds.csv: build/pmc/pmc.spice
	$(DECISION_SWEEP) threshold --corner $* --incm -0.05 --tolerance 3 $(DECISION_RANGE) --out $(@D)

$(DECISION_OUT)/common_above_%/thresholds.csv: build/pmc/pmc.spice
	$(DECISION_SWEEP) threshold --corner $* --incm 0.05 --tolerance 3 $(DECISION_RANGE) --out $(@D)

# -----------------------------------------------------------------------------
# Near-threshold conversions
# -----------------------------------------------------------------------------
# Inputs 0, 0.1, 0.25, 0.5 and 1 mV either side of each measured threshold

decision-near: $(foreach corner,$(DECISION_NEAR),$(DECISION_OUT)/near_$(corner)/near.csv)

$(DECISION_OUT)/near_%/near.csv: $(DECISION_OUT)/threshold_%/thresholds.csv
	$(DECISION_SWEEP) near --corner $* --thresholds $< --out $(@D)

# -----------------------------------------------------------------------------
# Sub-DAC decisions during amplify
# -----------------------------------------------------------------------------
# The near-threshold decks again, with DHS, DLS, READYB and PA saved

decision-amplify: $(foreach corner,$(DECISION_NEAR),$(DECISION_OUT)/amplify_$(corner)/amplify.csv)

$(DECISION_OUT)/amplify_%/amplify.csv: $(DECISION_OUT)/near_%/near.csv
	$(DECISION_SWEEP) amplify --corner $* --near $(<D) --out $(@D)

# -----------------------------------------------------------------------------
# Near-threshold conversions after a large step
# -----------------------------------------------------------------------------
# Each threshold bisected to 2 uV with every input after a step of -0.4 V
# (low) or +0.4 V (high), then inputs at and outside the final bracket after
# the same step, and the amplify probe of those runs

DECISION_STEP_JOBS ?= 4

decision-step: $(foreach corner,$(DECISION_NEAR),$(DECISION_OUT)/step_amplify_$(corner)/amplify.csv)

$(DECISION_OUT)/step_%/step.csv: $(DECISION_OUT)/threshold_%/thresholds.csv
	$(DECISION_SWEEP) step --corner $* --thresholds $< --out $(@D) \
		--tolerance 0.002 --max-runs 10 --jobs $(DECISION_STEP_JOBS)

$(DECISION_OUT)/step_amplify_%/amplify.csv: $(DECISION_OUT)/step_%/step.csv
	$(DECISION_SWEEP) amplify --corner $* --near $(<D) --out $(@D)

# -----------------------------------------------------------------------------
# Sub-ADC alone against the input common mode
# -----------------------------------------------------------------------------
# The sub-ADC testbench's own threshold search, input common mode 50 mV below
# and above VCM, every corner

.PHONY: decision-subadc-common-mode

decision-subadc-common-mode: all
	signoff sim signoff/kedring.toml subadc --corner $(DECISION_LIST) \
		--samples 0 --at incm=-0.05,0,0.05 --out $(DECISION_OUT)/subadc_common_mode -j 2
