# =============================================================================
# supply.mk    Power-down current with VDD and VDDD crossed
# =============================================================================
# make supply-crossing    ff_hot, VDDD 0.24 V above and below VDD, the clock
#                         stopped low and high (four runs, two at a time)
# Results are recorded in doc/runs/range.rst.

SUPPLY_OUT ?= build/design/supply

.PHONY: supply-crossing

supply-crossing: all
	printf '%s\n' "1.08 1.32" "1.32 1.08" | xargs -P 2 -L 1 sh -c \
		'signoff sim signoff/kedring.toml powerdown --corner ff_hot --samples 0 -j 1 \
		--at vdd=$$0 --at vddd=$$1 --at stop_high=0,1 --out $(SUPPLY_OUT)/vdd$$0_vddd$$1 > /dev/null || true'
	@grep -H -E '^(idd_ua|idd_vdd_ua|idd_vddd_ua|en_margin_ns|capture_periods) ' \
		$(SUPPLY_OUT)/*/spec/powerdown/*/run.log
