# akimbo-gauge build and run targets

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := pulse_conv pvc vbuf ladder comparator
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/akimbo.toml
CORNERS := tt ss_hot ss_cold ff_cold

W1 ?= 1.00n
W2 ?= 1.15n
CORNER ?= tt

.PHONY: all netlists typ skew corners crossings mc FORCE test pytest signoff pending pex flow model model-check datasheet clean
all: netlists cosim build/layout/core.gds

netlists: $(NETLISTS) build/core/core.spice

# core with its three leaves in one file, the schematic that the drawn core is checked against
build/core/core.spice: netlist/core.spice build/xschem/pvc.spice build/xschem/vbuf.spice build/xschem/ladder.spice
	@mkdir -p $(@D)
	cat $^ > $@

# xschem exits 1 with no netlist when ~/.xschem is missing, and several runs in one
# second can cut a netlist short without an in-memory undo buffer
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is incomplete"; exit 1; }
	@grep -q '^\.ends' $@ || { echo "netlist of $* is incomplete"; exit 1; }

include rtl/rtl.mk
include layout/layout.mk

# whole monitor at the typical corner
MONITOR_RUN = build/signoff/akimbo.sim.monitor/spec/monitor

typ: all
	signoff sim $(CONFIG) monitor --corner tt
	@grep -E '^(conversion|at [0-9])' $(MONITOR_RUN)/tt/run.log
	@cat $(MONITOR_RUN)/tt/post.log

# one pulse pair at one corner, checked before anything runs
skew: all
	@python3 benches/check_request.py --width $(W1) --width $(W2) --corner $(CORNER) --config $(CONFIG)
	signoff sim $(CONFIG) monitor --corner $(CORNER) --at data_width=$(W1) --at clock_width=$(W2) --out build/skew
	@grep -E '^(conversion|at [0-9])' build/skew/spec/monitor/$(CORNER)*/run.log
	@grep -E '^skew_(ps|code)_first' build/skew/spec/monitor/$(CORNER)*/post.log

corners: all
	@for bench in gain stability offset noise ladder threshold_shift monitor; do \
	  for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

# block benches at the crossings of process, temperature and supply, outside CI
# A missed row makes signoff exit 1, and the record still shows it; anything worse stops here.
crossings: all
	@signoff run benches/crossings.toml; status=$$?; [ $$status -le 1 ] || exit $$status
	python3 benches/record_crossings.py build/signoff/crossings/spec --output doc/crossings.md

# fixed-seed mismatch, outside CI: sample N runs with seed N, and make -j runs the benches side by side
MC_RUNS := build/mc
MC_MONITOR_CORNERS := tt ss_hot
MC_OFFSET := $(CORNERS:%=$(MC_RUNS)/offset_%)
MC_LADDER := $(CORNERS:%=$(MC_RUNS)/ladder_%)
MC_MONITOR := $(MC_MONITOR_CORNERS:%=$(MC_RUNS)/monitor_%)

mc: $(MC_OFFSET) $(MC_LADDER) $(MC_MONITOR)
	python3 benches/record_mc.py --offset $(MC_OFFSET) --ladder $(MC_LADDER) --monitor $(MC_MONITOR) --output doc/mismatch.md

$(MC_RUNS)/offset_%: all FORCE
	signoff sim $(CONFIG) offset --corner $* --samples 30 --out $@

$(MC_RUNS)/ladder_%: all FORCE
	signoff sim $(CONFIG) ladder --corner $* --samples 5 --out $@

$(MC_RUNS)/monitor_%: all FORCE
	signoff sim $(CONFIG) monitor --corner $* --samples 5 --out $@

FORCE:

pytest:
	python3 -m pytest -q tests

# Every configuration runs at once, because the core's short run fits beside the monitor's
# long one. Each log is printed whole when its run has ended, and any exit but 0 fails.
# Background runs ignore an interrupt, so the trap stops them with the recipe.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@[ -n "$(SIGNOFF_CONFIGS)" ] || { echo "no signoff configuration"; exit 1; }
	@mkdir -p build/logs
	@pids=; \
	trap 'kill $$pids 2>/dev/null; exit 1' INT TERM; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config >build/logs/signoff_$$name.log 2>&1 & \
	  echo $$! >build/logs/signoff_$$name.pid; \
	  pids="$$pids $$!"; \
	done; \
	status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  wait $$(cat build/logs/signoff_$$name.pid); \
	  rc=$$?; \
	  echo "== signoff run $$config"; \
	  cat build/logs/signoff_$$name.log; \
	  [ $$rc -eq 0 ] || { echo "signoff run $$config exited with $$rc"; status=1; }; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: all
	$(MAKE) pytest
	$(MAKE) signoff
	$(MAKE) pending

# controller through the stock flow, timed at the slow and fast corners, in build/flow
flow:
	bash flow/run.sh

# model bench at one corner: the agreement sweep, then two seeded samples of 1000 draws each
MODEL_RUN = build/model
# A missed row makes signoff exit 1 after it has printed; the figures are shown either way.
model: all
	@signoff sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_RUN); status=$$?; \
	  [ $$status -le 1 ] || exit $$status; \
	  grep -h -E '^(transition_error_lsb|skew_error_3sigma_lsb) =' $(MODEL_RUN)/spec/model/$(CORNER)*/command.log; \
	  exit $$status

# model against the monitor's mismatch draws of make mc, outside CI: the model bench at the
# same seeds, then a table of predicted and recorded codes
MODEL_CHECK_RUNS := $(MC_MONITOR_CORNERS:%=build/model_check/%)
model-check: $(MODEL_CHECK_RUNS)
	python3 benches/record_model_check.py --mismatch doc/mismatch.md --runs $(MODEL_CHECK_RUNS) --output doc/model_check.md

# A missed row makes signoff exit 1, and the parameter files are still written; anything worse stops here.
build/model_check/%: all FORCE
	@signoff sim $(CONFIG) model --corner $* --samples 5 --out $@; status=$$?; [ $$status -le 1 ] || exit $$status

# doc/datasheet.md and its plots from the runs that make test leaves in build/signoff
datasheet:
	python3 datasheet/build.py --runs build/signoff --output doc

# extracted core: match, wiring capacitance, and the gain bench on it at tt
pex: netlists build/layout/core.gds
	signoff extract signoff/core.toml core
	python3 layout/wiring.py build/extracted/core.spice VCAP
	signoff sim signoff/core.toml gain --corner tt

clean:
	rm -rf build
