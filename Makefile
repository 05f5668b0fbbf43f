# hdl21 7.0.0 installs only on Python below 3.13, and python3 is 3.13 on Debian 13.
PYTHON ?= python3.11
VENV := .venv
VPY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv build test signoff guard-ring pictures mirror-plot clean study-cascode study-follower \
	study-pmirror study-pair-leakage study-crossings study-poles study-vsn bias-table \
	study-ramp linearity-full study-static study-sensor-cap converter-crossings converter-crossings-ss converter-crossings-ff \
	converter-crossings-mixed converter-crossings-reset-ss converter-crossings-reset-ff converter-crossings-reset-mixed

all: signoff

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --upgrade pip
	$(VPY) -m pip install --quiet -e '.[test,plot]'
	touch $@

venv: $(VENV)/.installed

# The island's bench is mirror_dc with the island as its device under test, and fe_startup_mc is
# fe_startup with only the runs that decide start-up on mismatch samples.
build: venv
	$(VPY) -m smidgen.build --out build
	mkdir -p build/benches
	sed -e '1s/^mirror_dc: shifted-source mirror alone/island_dc: shifted-source mirror in its deep n-well island/' \
	    -e 's/ shifted_mirror$$/ mirror_island/' benches/mirror_dc.sp > build/benches/island_dc.sp
	grep -q ' mirror_island$$' build/benches/island_dc.sp
	sed -e '1s/^fe_startup: .*/fe_startup_mc: front end on schematic, the power-up runs that decide start-up on mismatch samples/' \
	    -e 's/^compose ramps values .*/compose ramps values 1e-6 1e-6 1e-3/' \
	    -e 's/^compose currents values .*/compose currents values 0 10e-9 0/' \
	    -e 's/^set prefix = fe_startup$$/set prefix = fe_startup_mc/' benches/fe_startup.sp > build/benches/fe_startup_mc.sp
	grep -q '^compose currents values 0 10e-9 0$$' build/benches/fe_startup_mc.sp
	grep -q '^set prefix = fe_startup_mc$$' build/benches/fe_startup_mc.sp

test: build
	$(VPY) -m pytest -q

signoff: guard-ring
	signoff run signoff/smidgen.toml

# Every cell that lists picoampere nets, checked against its own GDS and schematic
guard-ring: build
	@found=0; failed=0; for nets in build/netlist/*.picoampere; do [ -f "$$nets" ] || continue; found=1; \
	  cell=$$(basename $$nets .picoampere); \
	  $(VPY) -m smidgen.guard_ring build/gds/$$cell.gds --nets $$nets --schematic build/netlist/$$cell.spice || failed=1; done; \
	if [ $$found = 0 ]; then echo "guard ring: no build/netlist/*.picoampere file"; exit 1; fi; exit $$failed

# Layout pictures for doc/, committed
pictures: build
	$(VPY) -m smidgen.picture --out doc/images

# Gain error table and plot of doc/mirror.rst, committed
mirror-plot: build
	$(VPY) -m smidgen.mirror_plot mirror_dc --table doc/mirror_dc_table.rst --plot doc/images/mirror_dc_gain.png
	$(VPY) -m smidgen.mirror_plot island_dc --files mirror_dc --table doc/island_dc_table.rst --plot doc/images/island_dc_gain.png

# Result tables of doc/bias.rst, committed
bias-table: build
	signoff sim signoff/smidgen.toml bias_dc --corner tt,ss,ff --schematic --samples 0 -j 3 --out build/studies/bias/dc
	signoff sim signoff/smidgen.toml bias_startup --corner tt,ss,ff --schematic --samples 0 -j 3 --out build/studies/bias/startup
	$(VPY) -m smidgen.bias_table build/studies/bias/dc/spec build/studies/bias/startup/spec --out doc/bias_table.rst \
	  --source "make bias-table on commit $$(git rev-parse --short HEAD)"

clean:
	rm -rf build

# STUDIES
study-cascode:
	mkdir -p build/studies
	{ head -n 1 benches/studies/cascode_one_side.sp; echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"; \
	  tail -n +2 benches/studies/cascode_one_side.sp; } > build/studies/cascode_one_side.sp
	cd build/studies && ngspice -b cascode_one_side.sp

study-follower:
	mkdir -p build/studies
	for follower in "nfet_01v8 w=2 l=1" "nfet_01v8 w=300 l=1" "nfet_01v8_lvt w=40 l=1"; do \
	  { head -n 1 benches/studies/follower_headroom.sp; echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ss"; \
	    echo ".temp -40"; tail -n +2 benches/studies/follower_headroom.sp | \
	    sed "s/^FOLLOWER/XMf VDD iin G G sky130_fd_pr__$$follower/"; } > build/studies/follower_headroom.sp; \
	  echo "$$follower: $$(cd build/studies && ngspice -b follower_headroom.sp 2>&1 | grep '^headroom')"; done

study-pmirror: build
	mkdir -p build/studies
	signoff extract signoff/smidgen.toml shifted_mirror_p >/dev/null
	for point in "tt 27 1.8" "ss -40 1.62"; do set -- $$point; \
	  { head -n 1 benches/studies/pmirror_dc.sp; echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $$1"; \
	    echo ".temp $$2"; echo ".param vdd=$$3"; echo ".include ../extracted/shifted_mirror_p.spice"; \
	    tail -n +2 benches/studies/pmirror_dc.sp; } > build/studies/pmirror_dc_$$1.sp; \
	  echo "corner $$1, $$2 C, $$3 V"; (cd build/studies && ngspice -b pmirror_dc_$$1.sp 2>&1 | grep '^input'); done

study-pair-leakage: build
	mkdir -p build/studies
	signoff extract signoff/smidgen.toml matched_pair >/dev/null
	{ head -n 1 benches/studies/pair_leakage.sp; echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"; \
	  echo ".include ../extracted/matched_pair.spice"; tail -n +2 benches/studies/pair_leakage.sp; } > build/studies/pair_leakage.sp
	cd build/studies && ngspice -b pair_leakage.sp 2>&1 | grep '^temp'

# The skewed corners sf and fs are not in the locked limits, so signoff/crossings.toml adds them.
study-crossings: build
	signoff sim signoff/smidgen.toml mirror_dc --corner ss --at temp=-40 --at vdd=1.62 --samples 0 -j 3 --out build/studies/crossings/ss
	signoff sim signoff/smidgen.toml mirror_dc --corner ff --at temp=85 --at vdd=1.62,1.98 --samples 0 -j 3 --out build/studies/crossings/ff
	signoff sim signoff/crossings.toml mirror_dc --corner sf,fs --at temp=-40,85 --at vdd=1.62,1.98 --samples 0 -j 3 \
	  --out build/studies/crossings/skewed
	signoff sim signoff/crossings.toml mirror_ac --corner sf,fs --at temp=-40,85 --at vdd=1.62,1.98 --samples 0 -j 3 \
	  --out build/studies/crossings/skewed_ac
	@# mirror_cell_recovery is missed at 85 C and listed in signoff/pending, so that row alone may fail here.
	@signoff sim signoff/crossings.toml mirror_recovery --corner sf,fs --at temp=-40,85 --samples 0 -j 3 \
	  --out build/studies/crossings/skewed_recovery > build/studies/crossings/skewed_recovery.log 2>&1; status=$$?; \
	  cat build/studies/crossings/skewed_recovery.log; \
	  unmet=$$(grep '^row ' build/studies/crossings/skewed_recovery.log | grep -v ', met: ' || true); \
	  if [ $$status != 0 ] && ! echo "$$unmet" | grep -qx 'row mirror_cell_recovery, missed: .*'; then exit $$status; fi
	@for run in build/studies/crossings/*/spec/mirror_dc/*/; do \
	  awk 'FNR == 1 {for (i = 1; i <= NF; i++) if ($$i == "input_node") column = i; file++; next} \
	    {if (FNR == 2 || $$column < low[file]) low[file] = $$column; if (FNR == 2 || $$column > high[file]) high[file] = $$column} \
	    END {printf "%s: v(iin) %.3f V to %.3f V from 10 pA, %.3f V to %.3f V from 1 pA\n", name, low[1], high[1], low[2], high[2]}' \
	    name=$$(basename $$run) $$run/mirror_dc.txt $$run/mirror_dc_floor.txt; done

# The deck's op table would keep a stale value after a failed probe, so an ngspice error stops the study.
study-poles: build
	mkdir -p build/studies
	{ head -n 1 tests/cases/mirror_poles/mirror_poles.sp; echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"; \
	  echo ".option gmin=1e-15 abstol=1e-16 num_threads=1"; echo ".temp 27"; echo ".include ../netlist/shifted_mirror.spice"; \
	  tail -n +2 tests/cases/mirror_poles/mirror_poles.sp; } > build/studies/mirror_poles.sp
	cd build/studies && ngspice -b mirror_poles.sp > mirror_poles.log 2>&1
	! grep -iE '^\s*(error|fatal)' build/studies/mirror_poles.log
	$(VPY) -m smidgen.mirror_poles build/studies

# Each sweep runs past the edges of the window, where rows miss by design, so a miss does not stop the study.
VSN_SWEEP := 0.0,0.025,0.05,0.075,0.1,0.125,0.15,0.175,0.2,0.225,0.25,0.275,0.3,0.325,0.35,0.375,0.4,0.425,0.45,0.475,0.5
VSN_ENDS := 0.1,0.33

study-vsn: build
	mkdir -p build/studies/vsn
	printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > build/studies/vsn/.spiceinit
	for corner in tt ss ff; do \
	  { head -n 1 benches/studies/vsn_devices.sp; echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $$corner"; \
	    tail -n +2 benches/studies/vsn_devices.sp; } > build/studies/vsn/vsn_devices_$$corner.sp; \
	  echo "corner $$corner"; (cd build/studies/vsn && SPICE_USERINIT_DIR=. ngspice -b vsn_devices_$$corner.sp 2>&1 | grep '^temp'); done
	-signoff sim signoff/smidgen.toml mirror_dc --corner tt,ss,ff --at temp=-40,27,85 --at vsn=$(VSN_SWEEP) --samples 0 -j 3 \
	  --out build/studies/vsn/dc > build/studies/vsn/dc.log 2>&1
	-signoff sim signoff/smidgen.toml mirror_dc --corner tt --at temp=-40,27,85 --at vsn=$(VSN_SWEEP) --samples 40 -j 3 \
	  --out build/studies/vsn/samples > build/studies/vsn/samples.log 2>&1
	-signoff sim signoff/crossings.toml mirror_dc --corner sf,fs --at temp=-40,27,85 --at vsn=0.1,0.3,0.33,0.34 --samples 0 -j 3 \
	  --out build/studies/vsn/skewed > build/studies/vsn/skewed.log 2>&1
	-signoff sim signoff/smidgen.toml mirror_ac --corner tt,ss,ff --at temp=-40,27,85 --at vsn=$(VSN_ENDS) --samples 0 -j 3 \
	  --out build/studies/vsn/ac > build/studies/vsn/ac.log 2>&1
	-signoff sim signoff/smidgen.toml mirror_recovery --corner tt,ss,ff --at temp=-40,27,85 --at vsn=$(VSN_ENDS) --samples 0 -j 3 \
	  --out build/studies/vsn/recovery > build/studies/vsn/recovery.log 2>&1
	@for sweep in dc samples skewed ac recovery; do echo "$$sweep:"; grep '^row ' build/studies/vsn/$$sweep.log; done

# A study deck of benches/studies run on the front end's schematic at tt and 27 C, in build/studies/FOLDER:
# $(call front_end_study,FOLDER,DECK)
define front_end_study
	mkdir -p build/studies/$(1)
	printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > build/studies/$(1)/.spiceinit
	{ head -n 1 benches/studies/$(2).sp; echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"; \
	  echo ".temp 27"; echo ".include ../../netlist/frontend.spice"; tail -n +2 benches/studies/$(2).sp; } > build/studies/$(1)/$(2).sp
	cd build/studies/$(1) && SPICE_USERINIT_DIR=. ngspice -b $(2).sp > $(2).log 2>&1
	! grep -iE '^\s*(error|fatal)' build/studies/$(1)/$(2).log
endef

# The ramp's capacitance at tt and 27 C from a small-signal run, against fe_linearity's c_ramp_pf
study-ramp: build
	$(call front_end_study,ramp,ramp_ac)
	grep -E '^ramp_ac|^[0-9]+\s' build/studies/ramp/ramp_ac.log

# Supply current by branch from one operating point with the converter parked, at tt and 27 C,
# beside fe_static's average over its transient at the same point
study-static: build
	$(call front_end_study,static,static_op)
	grep -E '^static_op|^(extractor|shift|followers|reference|buffer|comparator_branch|delay|logic|total) ' build/studies/static/static_op.log
	signoff sim signoff/smidgen.toml fe_static --corner tt --at temp=27 --schematic --samples 0 --out build/studies/static/sim \
	  | grep -E '^fe_static'

# Power-up at 10 nA with the sensor's 2 pF to VDD and to VSS, at tt and 27 C
study-sensor-cap: build
	sed -e '1s/^fe_startup_mc: /fe_startup_vss: /' -e 's/^Csensor sensor VDD 2p$$/Csensor sensor VSS 2p/' \
	  build/benches/fe_startup_mc.sp > build/benches/fe_startup_vss.sp
	grep -q '^Csensor sensor VSS 2p$$' build/benches/fe_startup_vss.sp
	signoff sim signoff/sensor_cap.toml fe_startup_mc fe_startup_vss --corner tt --at temp=27 --schematic --samples 0 \
	  --out build/studies/sensor_cap | grep -E '^fe_startup'
	grep -h '10 nA\|1e-08 A' build/studies/sensor_cap/spec/*/*/post.log

# The converter's benches at the crossings of the ranges, outside CI: ss at -40 C and 1.62 V,
# ff at 85 C at both supply ends, and sf and fs at both temperature and supply ends. fe_reset
# runs its own three supplies. The six parts are targets of their own, so make -j runs them
# side by side.
CROSSINGS := build/studies/converter_crossings
CROSSING_SIM := signoff sim signoff/crossings.toml --schematic --samples 0 -j 4
converter-crossings: converter-crossings-ss converter-crossings-ff converter-crossings-mixed \
	converter-crossings-reset-ss converter-crossings-reset-ff converter-crossings-reset-mixed
converter-crossings-ss: build
	$(CROSSING_SIM) fe_linearity fe_startup --corner ss --at temp=-40 --at vdd=1.62 --out $(CROSSINGS)/ss_cold
converter-crossings-ff: build
	$(CROSSING_SIM) fe_linearity fe_startup --corner ff --at temp=85 --at vdd=1.62,1.98 --out $(CROSSINGS)/ff_hot
converter-crossings-mixed: build
	$(CROSSING_SIM) fe_linearity fe_startup --corner sf,fs --at temp=-40,85 --at vdd=1.62,1.98 --out $(CROSSINGS)/mixed
converter-crossings-reset-ss: build
	$(CROSSING_SIM) fe_reset --corner ss --at temp=-40 --out $(CROSSINGS)/reset_ss
converter-crossings-reset-ff: build
	$(CROSSING_SIM) fe_reset --corner ff --at temp=85 --out $(CROSSINGS)/reset_ff
converter-crossings-reset-mixed: build
	$(CROSSING_SIM) fe_reset --corner sf,fs --at temp=-40,85 --out $(CROSSINGS)/reset_mixed

# fe_linearity at 17 currents from 100 pA to 10 nA, at tt, ss and ff by -40, 27 and 85 C
linearity-full: build
	mkdir -p build/benches
	sed -e '1s/^fe_linearity: /fe_linearity_full: /' -e 's/^let points = 5$$/let points = 17/' benches/fe_linearity.sp \
	  > build/benches/fe_linearity_full.sp
	grep -q '^let points = 17$$' build/benches/fe_linearity_full.sp
	signoff sim signoff/linearity_full.toml fe_linearity_full --corner tt,ss,ff --at temp=-40,27,85 --schematic \
	  --samples 0 -j 3 --out build/studies/linearity_full
