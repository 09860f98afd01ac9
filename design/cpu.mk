# =============================================================================
# cpu.mk    CPU time and step counts of one stage run
# =============================================================================
# make cpu-time CPU_CORNERS="tt ss_cold"
# Results are recorded in the note Stage run over its CPU budget.

CPU_OUT     ?= build/design/cpu
CPU_CORNERS ?= tt ss_cold

.PHONY: cpu-time

cpu-time: $(foreach corner,$(CPU_CORNERS),$(CPU_OUT)/$(corner)/cpu.txt)

# -----------------------------------------------------------------------------
# One corner
# -----------------------------------------------------------------------------
# The deck of a 40 MS/s stage run is run again by itself, so that the figure
# holds ngspice alone and not the post-processing. rusage adds the counts of
# iterations and time points after the transient. CPU time on this machine
# moves by up to 30 % with the load of the other cores, so compare two decks
# only when they ran side by side.

$(CPU_OUT)/%/cpu.txt: build/pmc/pmc.spice
	rm -rf $(@D)
	mkdir -p $(CPU_OUT)
	signoff sim signoff/kedring.toml stage --corner $* --samples 0 --at fclk=40e6 \
		--out $(@D)/sim -j 1 > $(@D).sim.log 2>&1
	mkdir -p $(@D)/rerun
	cp $(@D)/sim/spec/stage/$*_fclk_*/run.sp $(@D)/sim/spec/stage/$*_fclk_*/cells.spice $(@D)/rerun/
	sed -i 's/^tran .*/&\nrusage all/' $(@D)/rerun/run.sp
	cd $(@D)/rerun && /usr/bin/time -f "cpu_s = %U" -o cpu.txt $(KIT_NGSPICE) -b run.sp > ngspice.log 2>&1
	grep -E "^(Total iterations|Accepted timepoints|Rejected timepoints|Matrix load time)" \
		$(@D)/rerun/ngspice.log >> $(@D)/rerun/cpu.txt
	mv $(@D)/rerun/cpu.txt $@
	cat $@
