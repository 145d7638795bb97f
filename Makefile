CORNER ?= tt
TEMP ?= 27
MODE ?= fast
PYTHON ?= python3
JOBS ?= 2

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test measure-tests signoff pending blocks rsil-shorted crossings clean

# DESIGN RUNS
# PORT chooses the port: 33, the default, is the 3.3 V port; 12 is the 1.2 V port on sg13_lv.
# A process runs at its port's supply and at TEMP. Where that is one of the port's corners it
# runs by that corner's name, elsewhere from the process's hot corner moved to TEMP. Runs go
# under build/sim/ so that they never empty a sign-off record under build/signoff/.
PORT ?= 33
SUPPLY_33_tt := 3v3
SUPPLY_33_ss := 3v0
SUPPLY_33_ff := 3v6
SUPPLY_12_tt := 1v2
SUPPLY_12_ss := 1v08
SUPPLY_12_ff := 1v32
LOCKED := tt_3v3_27C ss_3v0_m40C ss_3v0_85C ff_3v6_m40C ff_3v6_85C
PORT_CORNERS_33 := $(LOCKED)
PORT_CORNERS_12 := tt_1v2_27C ss_1v08_m40C ss_1v08_85C ff_1v32_m40C ff_1v32_85C
TOP_33 := daymux
TOP_12 := daymux12
VCTL_33 := 3.3
VCTL_12 := 1.2
PORT_RUNS_33 := port
PORT_RUNS_12 := port12
RSIL_RUNS_33 := loop_rsil_shorted
RSIL_RUNS_12 := loop_rsil_shorted12
HOT = $(if $(filter tt,$(CORNER)),$(CORNER)_$(SUPPLY_$(PORT)_$(CORNER))_27C,$(CORNER)_$(SUPPLY_$(PORT)_$(CORNER))_85C)
MODE_fast := 1
MODE_slow := 0
PLACE := $(CORNER)_$(SUPPLY_$(PORT)_$(CORNER))_$(subst -,m,$(TEMP))C
RUN := $(PLACE)_$(MODE)
SIM := signoff sim -j $(JOBS)
AT := $(if $(filter $(PLACE),$(PORT_CORNERS_$(PORT))),--corner $(PLACE),--corner $(HOT) --at temp=$(TEMP))
CROSSINGS := ss_3v0_m40C,ff_3v0_85C,ss_3v0_85C_bcs,ff_3v6_m40C_wcs
BLOCKS := core mux4 bias padnet
LAYOUT := $(BLOCKS:%=build/layout/%.gds)

define conditions
@case "$(PORT)" in 33|12) ;; *) echo "PORT=$(PORT) is not a port: choose 33 (the 3.3 V port, the default) or 12 (the 1.2 V port)" >&2; exit 2;; esac
@case "$(CORNER)" in tt|ss|ff) ;; *) echo "CORNER=$(CORNER) is not a corner: choose tt, ss or ff" >&2; exit 2;; esac
@case "$(MODE)" in fast|slow) ;; *) echo "MODE=$(MODE) is not a mode: choose fast or slow" >&2; exit 2;; esac
@awk -v temp="$(TEMP)" 'BEGIN { exit !(temp ~ /^-?[0-9]+(\.[0-9]+)?$$/ && temp >= -40 && temp <= 85) }' || \
	{ echo "TEMP=$(TEMP) is not a temperature from -40 to 85 C" >&2; exit 2; }
endef

# The 3.3 V port only, for the targets that run its drawn blocks or its model.
define port33
@test "$(PORT)" = 33 || { echo "PORT=$(PORT): $@ runs the 3.3 V port only (PORT=33)" >&2; exit 2; }
endef

# The plot is drawn even when a row is missed, since that is when it is needed. The 1.2 V port's
# blocks are all schematic, so it needs no layout.
sim: $(if $(filter 12,$(PORT)),,$(LAYOUT))
	$(conditions)
	@echo "signoff sim signoff/$(TOP_$(PORT)).toml port $(AT) --at mode=$(MODE_$(MODE)) --out build/sim/$(PORT_RUNS_$(PORT))/$(RUN)"
	@$(SIM) signoff/$(TOP_$(PORT)).toml port $(AT) --at mode=$(MODE_$(MODE)) --out build/sim/$(PORT_RUNS_$(PORT))/$(RUN); status=$$?; \
	for folder in build/sim/$(PORT_RUNS_$(PORT))/$(RUN)/spec/port/*; do \
		test -f $$folder/port.dat || continue; \
		$(PYTHON) measure/port.py --vctl $(VCTL_$(PORT)) --dir $$folder --plot build/sim/$(PORT_RUNS_$(PORT))/$(RUN).png || status=1; \
		echo "waveform plot: build/sim/$(PORT_RUNS_$(PORT))/$(RUN).png"; \
	done; \
	exit $$status

blocks: $(LAYOUT)
	$(conditions)
	$(port33)
	$(SIM) benches/design.toml amp $(AT) --at mode=$(MODE_$(MODE)) --out build/sim/amp/$(RUN)
	$(SIM) benches/design.toml decoder $(AT) --out build/sim/decoder/$(PLACE)
	$(SIM) benches/design.toml mux4 $(AT) --out build/sim/mux4/$(PLACE)

# The loop bench once more with rsil shorted (fb tied to the pad), kept outside sign-off.
RSIL_CONFIG_33 := benches/design.toml
RSIL_CONFIG_12 := benches/design12.toml
rsil-shorted: $(if $(filter 12,$(PORT)),,$(LAYOUT))
	$(conditions)
	$(SIM) $(RSIL_CONFIG_$(PORT)) loop_rsil_shorted $(AT) --at mode=$(MODE_$(MODE)) --out build/sim/$(RSIL_RUNS_$(PORT))/$(RUN)

# Each block's shortest bench, and the whole port, at every crossing corner. Every run is
# made before the summary, and a failed run or a missed row fails the target.
crossings: $(LAYOUT)
	$(port33)
	@mkdir -p build/sim/crossings
	@status=0; \
	for bench in amp port decoder mux4; do \
		case $$bench in amp|port) modes="--at mode=0,1";; *) modes="";; esac; \
		echo "signoff sim benches/design.toml $$bench --corner $(CROSSINGS) $$modes"; \
		$(SIM) benches/design.toml $$bench --corner $(CROSSINGS) $$modes --out build/sim/crossings/$$bench \
			> build/sim/crossings/$$bench.log 2>&1 || status=1; \
	done; \
	echo; \
	echo "CROSSINGS"; \
	grep -h -v '^Not a sign-off' build/sim/crossings/amp.log build/sim/crossings/port.log \
		build/sim/crossings/decoder.log build/sim/crossings/mux4.log | tee build/sim/crossings/summary.txt; \
	if test $$status -ne 0; then echo "crossings: a run failed or missed a row" >&2; fi; \
	exit $$status

# MODEL
# The fit is the model bench of signoff/daymux.toml at one corner, run under build/sim/ so that
# no sign-off record is overwritten; it leaves build/model/PLACE.params. The sweeps run the
# compiled model alone from the parameters fitted at CORNER and TEMP. Without TEMP they take the
# one locked corner of CORNER's process that has been fitted.
.PHONY: model sweeps

OWN_LOCKED = $(filter $(CORNER)_%,$(LOCKED))
OWN_TEMPS = $(foreach place,$(OWN_LOCKED),$(patsubst m%,-%,$(patsubst %C,%,$(word 3,$(subst _, ,$(place))))))

build/model/daymux.osdi: model/daymux.va
	@mkdir -p build/model
	openvaf model/daymux.va -o $@

model: build/model/daymux.osdi $(LAYOUT)
	$(conditions)
	$(port33)
	@echo "signoff sim signoff/daymux.toml model $(AT) --out build/sim/model/$(PLACE) (about 90 CPU seconds)"
	@signoff sim signoff/daymux.toml model $(AT) --out build/sim/model/$(PLACE); status=$$?; \
	if test -f build/model/$(PLACE).params; then \
		echo; echo "fitted parameters (build/model/$(PLACE).params):"; cat build/model/$(PLACE).params; fi; \
	exit $$status

sweeps: build/model/daymux.osdi
	$(conditions)
	$(port33)
	@if test "$(origin TEMP)" = file; then \
		found=""; \
		for place in $(OWN_LOCKED); do test -f build/model/$$place.params && found="$$found $$place"; done; \
		set -- $$found; \
		case $$# in \
		0) echo "no fit of a locked $(CORNER) corner ($(OWN_LOCKED)) in build/model:" \
			"run make model CORNER=$(CORNER) TEMP=t first, with t one of $(OWN_TEMPS)" >&2; exit 2;; \
		1) place=$$1; echo "CORNER=$(CORNER) without TEMP: the sweeps take the fit of $$place";; \
		*) echo "fits of$$found are in build/model: give TEMP, one of $(OWN_TEMPS)" >&2; exit 2;; \
		esac; \
	else \
		place=$(PLACE); \
		test -f build/model/$$place.params || \
			{ echo "build/model/$$place.params is missing: run make model CORNER=$(CORNER) TEMP=$(TEMP) first" >&2; exit 2; }; \
	fi; \
	echo "$(PYTHON) model/sweeps.py --params build/model/$$place.params --osdi build/model/daymux.osdi --out build/sweeps/$$place"; \
	$(PYTHON) model/sweeps.py --params build/model/$$place.params --osdi build/model/daymux.osdi --out build/sweeps/$$place

# CONTROL LOGIC
# The RTL's bench and reset test in Icarus, and the RTL through the kit's OpenROAD flow.
.PHONY: rtl flow

rtl:
	sh rtl/check.sh

flow:
	sh flow/run.sh

# LAYOUT
# Every analog block is drawn by its own script on the helpers of layout/draw.py. The kit's PCells
# load only inside klayout, with KLAYOUT_PATH on the kit's klayout folder. The PCell library
# writes and deletes a file of fixed name in the temporary folder as it loads, so two klayouts
# sharing /tmp (a fault's copy of the project beside this one) can stop each other: each
# project gets its own.
.PHONY: layout extract

KLAYOUT := TMPDIR=$(CURDIR)/build/klayout KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	@mkdir -p build/layout build/klayout doc
	@for block in $(BLOCKS); do \
		echo "klayout -zz -r layout/$$block.py"; \
		$(KLAYOUT) -r layout/$$block.py || exit 1; \
	done

build/layout/%.gds: layout/%.py layout/draw.py
	@mkdir -p build/layout build/klayout doc
	$(KLAYOUT) -r layout/$*.py

# Each block's wiring capacitance by net, its ports first. A coupling capacitor counts on both of
# its nets, to ground only once in the total.
extract: layout
	@for block in $(BLOCKS); do \
		signoff extract signoff/$$block.toml $$block || exit 1; \
		awk -v block=$$block '/^\.subckt/ { for (i = 3; i <= NF; i++) ports[++count_ports] = $$i } \
			/^C/ { \
			if ($$4 !~ /^[0-9.]+([eE][-+]?[0-9]+)?$$/) { print "unread capacitor line: " $$0 > "/dev/stderr"; bad = 1; exit 1 } \
			value = $$4 * 1e15; total += value; net[$$2] += value; net[$$3] += value; count++ } \
			END { if (bad) exit 1; \
				if (!count) { print "no wiring capacitor in build/extracted/" block ".spice" > "/dev/stderr"; exit 1 } \
				printf "%s wiring capacitance, fF:", block; \
				for (i = 1; i <= count_ports; i++) if (ports[i] in net) { printf " %s %.1f", ports[i], net[ports[i]]; delete net[ports[i]] } \
				for (name in net) printf " %s %.1f", name, net[name]; \
				printf "\n%s.wiring_fF = %.1f\n", block, total }' build/extracted/$$block.spice || exit 1; \
	done

# DATASHEET
# Reads only the sign-off records under build/signoff/ (from make test), doc/datasheet.md.in and the
# layout pictures doc/BLOCK_layout.png.
.PHONY: datasheet

datasheet:
	$(PYTHON) doc/datasheet.py

# The tests run beside the drawing and the first minutes of the sign-off; the datasheet and the
# pending list follow once both have passed.
test:
	@$(MAKE) --no-print-directory -j2 measure-tests signoff
	@$(MAKE) --no-print-directory datasheet pending

measure-tests:
	$(PYTHON) -m pytest -q tests

# The 1.2 V port's configuration runs first on every core. Its faults use two cores, so the
# 3.3 V port's configuration starts as soon as the 1.2 V rows have ended (the sign-off's line for
# the spec group, or the end of its run), and runs on every core. Their lines are printed as they
# come, each with its configuration's name. The blocks' own configurations (DRC, LVS and a short
# bench each, on one or two cores) run beside them from the start, and their output is printed
# when they end. Every configuration runs; the target fails if any of them fails. The faults build
# their copies with make of their own, outside this make's job server.
PORT_CONFIGS := $(filter signoff/daymux12.toml,$(CONFIGS)) $(filter signoff/daymux.toml,$(CONFIGS))
BLOCK_CONFIGS := $(filter-out $(PORT_CONFIGS),$(CONFIGS))
LOGS := build/signoff-logs

signoff: SHELL := /bin/bash
signoff: layout build/model/daymux.osdi
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@rm -rf $(LOGS) && mkdir -p $(LOGS)
	@for config in $(BLOCK_CONFIGS); do \
		name=$$(basename $$config .toml); \
		( MAKEFLAGS= MFLAGS= signoff run $$config > $(LOGS)/$$name.log 2>&1; echo $$? > $(LOGS)/$$name.status ) & \
	done; \
	previous=""; \
	for config in $(PORT_CONFIGS); do \
		name=$$(basename $$config .toml); \
		( if [ -n "$$previous" ]; then \
			until [ -e $(LOGS)/$$previous.rows ]; do sleep 5; done; \
			echo "$$name: starts beside the end of $$previous"; \
		  fi; \
		  set -o pipefail; \
		  MAKEFLAGS= MFLAGS= signoff run $$config 2>&1 | while IFS= read -r line; do \
			printf '%s: %s\n' "$$name" "$$line"; \
			case "$$line" in [A-Z]*"  spec "*) touch $(LOGS)/$$name.rows;; esac; \
		  done; \
		  echo $$? > $(LOGS)/$$name.status; \
		  touch $(LOGS)/$$name.rows ) & \
		previous=$$name; \
	done; \
	wait; \
	failed=""; \
	for config in $(PORT_CONFIGS); do \
		name=$$(basename $$config .toml); \
		test "$$(cat $(LOGS)/$$name.status 2>/dev/null)" = 0 || failed="$$failed $$config"; \
	done; \
	for config in $(BLOCK_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config (run beside the ports; its output follows)"; \
		cat $(LOGS)/$$name.log; \
		test "$$(cat $(LOGS)/$$name.status 2>/dev/null)" = 0 || failed="$$failed $$config"; \
	done; \
	test -z "$$failed" || { echo "sign-off failed:$$failed" >&2; exit 1; }

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
