# =============================================================================
# finger.mk    Model check of current against finger width
# =============================================================================

FINGER_OUT ?= build/design/finger

.PHONY: finger-width

finger-width:
	mkdir -p $(FINGER_OUT)
	cd $(FINGER_OUT) && $(KIT_NGSPICE) -b $(CURDIR)/design/finger_width.sp > finger_width.log 2>&1
	grep -E '^[np][0-9] = ' $(FINGER_OUT)/finger_width.log
