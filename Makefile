# rawhide-bond
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all lane lane-edges lane-half idle-power wake layout layout-picture flow test check signoff pending demux-check loop-check model-check bench-% crossed-%

# Run the lane at one corner
all: lane

lane:
	signoff sim signoff/phy.toml lane --corner $(CORNER)

# Run one bench at one corner, for example make bench-driver_ac CORNER=ss_hot
bench-%:
	signoff sim signoff/phy.toml $* --corner $(CORNER) --samples 0

# Run one bench at one crossing, for example make crossed-driver_ac CORNER=ss_cold_rwcs_cbcs
crossed-%:
	signoff sim signoff/crossed.toml $* --corner $(CORNER)

# Run the demultiplexer's word check, which no locked row uses
demux-check:
	signoff sim benches/checks.toml demux_check --corner $(CORNER)

# Run the driver's common-mode loop gain on the lane load at one locked corner
loop-check:
	signoff sim signoff/phy.toml driver_loop --corner $(CORNER) --samples 0

# Run the window-edge sweeps alone at one corner, for example make lane-edges CORNER=ss_hot
lane-edges:
	signoff sim signoff/phy.toml lane_edges --corner $(CORNER) --samples 0

# Run the lane at 1 Gb/s, the lane in idle and the lane waking from idle, outside sign-off
lane-half:
	signoff sim benches/checks.toml lane_half --corner $(CORNER) --samples 0 -j 2

idle-power:
	signoff sim benches/checks.toml idle_power --corner $(CORNER) --samples 0 -j 1

wake:
	signoff sim benches/checks.toml wake --corner $(CORNER) --samples 0 -j 2

# Run the model bench (block runs, resume cases and budget) at one corner
model-check:
	signoff sim signoff/phy.toml model --corner $(CORNER) --samples 0

# Draw the driver from its script; the GDS is built, never committed
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout:
	klayout -zz -r layout/txdrv.py -rd out=build/gds/txdrv.gds

# Render the committed picture of the driver layout
layout-picture: layout
	klayout -zz -r layout/render.py -rd gds=build/gds/txdrv.gds -rd png=doc/txdrv_layout.png \
	    -rd lyp=$(KLAYOUT_PATH)/tech/sg13g2.lyp

# Route the logic through the ORFS flow; the results stay in build/flow
flow:
	flow/run.sh

test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff:
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# The whole check: the tests and every configuration but phy run beside phy, whose lane benches
# leave cores idle in their long transients, and each log is printed when all have ended, phy's
# last, so that the last line is phy's verdict. They run at phy's priority: signoff bounds each
# bench by its minutes, and at the lowest priority the crossed clock benches got too little CPU
# beside phy's and ran out of theirs.
check: pending layout
	@rm -rf build/check && mkdir -p build/check; \
	( $(MAKE) --no-print-directory test > build/check/test.log 2>&1; echo $$? > build/check/test.rc ) & \
	( $(MAKE) --no-print-directory signoff CONFIGS="$(filter-out signoff/phy.toml,$(CONFIGS))" \
	    > build/check/others.log 2>&1; echo $$? > build/check/others.rc ) & \
	signoff run signoff/phy.toml > build/check/phy.log 2>&1; echo $$? > build/check/phy.rc; \
	wait; \
	cat build/check/test.log build/check/others.log; \
	echo "signoff run signoff/phy.toml"; cat build/check/phy.log; \
	for part in test others phy; do \
	    [ "$$(cat build/check/$$part.rc 2>/dev/null)" = 0 ] || { echo "check: $$part failed"; exit 1; }; \
	done
