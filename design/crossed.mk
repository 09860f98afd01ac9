# =============================================================================
# crossed.mk    Block benches and the stage at crossed corners
# =============================================================================
# make crossed    every block bench and one stage run (40 MS/s, no mismatch)
#                 at each corner of design/crossed.toml, two at a time
# Results are recorded in doc/runs/crossed.rst.

CROSSED_OUT     ?= build/design/crossed
CROSSED_CORNERS := x_ss_cold_rcbcs,x_ff_cold_rcwcs,x_ff_hot_1v08,x_ss_hot_1v32,x_sf_cold_1v08,x_fs_cold_1v08
CROSSED_BENCHES := core_loop sampling noise phases comparator subadc stability

.PHONY: crossed

crossed: all
	mkdir -p $(CROSSED_OUT)
	-signoff sim design/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) \
		--samples 0 -j 2 --out $(CROSSED_OUT)/blocks > $(CROSSED_OUT).blocks.log 2>&1
	-signoff sim design/crossed.toml stage --corner $(CROSSED_CORNERS) --at fclk=40e6 \
		--samples 0 -j 2 --out $(CROSSED_OUT)/stage > $(CROSSED_OUT).stage.log 2>&1
	@cat $(CROSSED_OUT)/blocks/spec/table.md $(CROSSED_OUT)/stage/spec/table.md
