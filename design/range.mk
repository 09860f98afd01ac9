# =============================================================================
# range.mk    Residue error at the edge of the input range
# =============================================================================
# make range-edges CORNER=ss_cold    the two end inputs moved to +-EDGE V
# make range-corners                 ends at +-0.5 V at the five corners
# Two simulations at a time. Each run keeps the other seven inputs of the
# stage testbench, so its offset is the mean of nine errors as in the row,
# and moves the three range-end conversions after them to the same edge.
# Results are recorded in doc/runs/range.rst.

RANGE_OUT     ?= build/design/range
RANGE_EDGES   ?= 0.45 0.475 0.49 0.50 0.51
RANGE_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot

.PHONY: range-edges range-corners

range-edges: all
	printf '%s\n' $(RANGE_EDGES) | xargs -P 2 -I{} sh -c \
		'signoff sim signoff/kedring.toml stage --corner $(CORNER) --samples 0 -j 1 \
		--at fclk=40e6 --at v2=-{} --at v5={} --at v10={} --at v11=-{} --at v12={} \
		--out $(RANGE_OUT)/$(CORNER)_{} > /dev/null || true'
	@status=0; for edge in $(RANGE_EDGES); do \
		echo "== $(CORNER), inputs at +-$$edge V"; \
		$(PYTHON) design/range_edges.py $(RANGE_OUT)/$(CORNER)_$$edge/spec/stage/*/ || status=1; \
	done; exit $$status

range-corners: all
	printf '%s\n' $(RANGE_CORNERS) | xargs -P 2 -I{} sh -c \
		'signoff sim signoff/kedring.toml stage --corner {} --samples 0 -j 1 \
		--at fclk=40e6 --at v2=-0.5 --at v5=0.5 --out $(RANGE_OUT)/{}_0.50 > /dev/null || true'
	@status=0; for corner in $(RANGE_CORNERS); do \
		echo "== $$corner, inputs at +-0.5 V"; \
		$(PYTHON) design/range_edges.py $(RANGE_OUT)/$${corner}_0.50/spec/stage/*/ || status=1; \
	done; exit $$status
