# =============================================================================
# core.mk    Design runs of the ringamp core
# =============================================================================
# Runs too long for CI, each into its own folder under CORE_RUNS. Every result
# is recorded in doc/runs/core.rst with the command that made it.

CORE_RUNS    ?= build/core_runs
CORE_CORNERS ?= tt,ss_cold,ss_hot,ff_cold,ff_hot
CORE_JOBS    ?= 2

.PHONY: core_incm core_incm_range core_mismatch_ss_cold core_probe core_loop_ss_cold

# -----------------------------------------------------------------------------
# Input common mode 50 mV below and above VCM, every corner
# -----------------------------------------------------------------------------
# The output common mode is the cm column of each conversions.csv.
core_incm: all
	signoff sim signoff/kedring.toml stage --corner $(CORE_CORNERS) --samples 0 \
		--at fclk=40e6 --at incm=-0.05,0.05 --out $(CORE_RUNS)/incm -j $(CORE_JOBS)

# -----------------------------------------------------------------------------
# Input common mode 15 mV below and above VCM, the range of the pins table
# -----------------------------------------------------------------------------
core_incm_range: all
	signoff sim signoff/kedring.toml stage --corner $(CORE_CORNERS) --samples 0 \
		--at fclk=40e6 --at incm=-0.015,0.015 --out $(CORE_RUNS)/incm_range -j $(CORE_JOBS)

# -----------------------------------------------------------------------------
# Ten mismatch samples at ss_cold, fixed seed
# -----------------------------------------------------------------------------
core_mismatch_ss_cold: all
	signoff sim signoff/kedring.toml stage --corner ss_cold --samples 10 --seed 7 \
		--at fclk=40e6 --out $(CORE_RUNS)/mismatch_ss_cold -j $(CORE_JOBS)

# -----------------------------------------------------------------------------
# Stage bench with the core's inner nodes saved (probe.raw), one corner
# -----------------------------------------------------------------------------
core_probe: all
	signoff sim design/core.toml core_probe --corner $(CORNER) --samples 0 \
		--out $(CORE_RUNS)/probe_$(CORNER) -j 1

# -----------------------------------------------------------------------------
# Closed-loop core bench at ss_cold
# -----------------------------------------------------------------------------
core_loop_ss_cold: all
	signoff sim signoff/kedring.toml core_loop --corner ss_cold --samples 0 \
		--out $(CORE_RUNS)/core_loop_ss_cold -j 1
