# =============================================================================
# dz.mk    Dead-zone runs at every corner
# =============================================================================

DZ_OUT     ?= build/design/dz
DZ_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

.PHONY: dz-matrix dz-mismatch

# -----------------------------------------------------------------------------
# Benches the core can move, every corner
# -----------------------------------------------------------------------------
dz-matrix: all
	mkdir -p $(DZ_OUT)
	-signoff sim signoff/kedring.toml stage ripple stability startup wakeup \
		--corner $(DZ_CORNERS) --samples 0 -j 2 --out $(DZ_OUT)/matrix > $(DZ_OUT)/matrix.log 2>&1
	-signoff sim signoff/kedring.toml powerdown --corner ff_hot --samples 0 -j 1 \
		--out $(DZ_OUT)/powerdown > $(DZ_OUT)/powerdown.log 2>&1
	@cat $(DZ_OUT)/matrix/spec/table.md $(DZ_OUT)/powerdown/spec/table.md

# -----------------------------------------------------------------------------
# Ten mismatch samples at tt and ss_cold, seed 7
# -----------------------------------------------------------------------------
dz-mismatch: all
	mkdir -p $(DZ_OUT)
	-signoff sim signoff/kedring.toml stage --corner tt,ss_cold --samples 10 --seed 7 \
		--at fclk=40e6 -j 2 --out $(DZ_OUT)/mismatch > $(DZ_OUT)/mismatch.log 2>&1
	@cat $(DZ_OUT)/mismatch/spec/table.md
