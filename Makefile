# obeclk top-level build
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all loop whole-loop loop-behavioural drift crossings build measure fit cosim test check signoff pending clean

all: loop

loop: build
	signoff sim signoff/obeclk.toml loop --corner tt

whole-loop: build
	signoff sim signoff/obeclk.toml whole_loop --corner tt

loop-behavioural: build
	signoff sim signoff/obeclk.toml loop_behavioural --corner tt

# the drift bench, which the sign-off run leaves out (see signoff/obeclk.toml), at one corner
CORNER ?= tt
drift: build
	signoff sim signoff/obeclk.toml drift_by_hand --corner $(CORNER)

crossings: build
	bash benches/crossings.sh $(BENCHES)

build: measure fit cosim

measure:
	$(MAKE) -C model

fit:
	$(MAKE) -C model/fit

cosim:
	$(MAKE) -C tb cosim

test: build
	$(MAKE) -C model test
	$(MAKE) -C model/fit test
	$(MAKE) -C tb test
	bash tests/simulator.sh

check: test signoff

# signoff counts a bench as one core, but most benches run two or three decks at once. Every bench starts ngspice
# through benches/simulator.sh, which holds the whole machine to OBECLK_SIMULATORS simulators, and signoff runs as
# many benches as that, so the simulators that run are the -j given here. Each of the two faults gets half of it,
# so the planted TDC fault's model bench runs its three corners at once.
SIGNOFF_JOBS ?= $(shell getconf _NPROCESSORS_ONLN)
export OBECLK_SIMULATORS := $(SIGNOFF_JOBS)

signoff: build
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run -j $(SIGNOFF_JOBS) $$config"; \
		signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

clean:
	rm -rf build
