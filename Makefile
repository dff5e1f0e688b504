# obeclk top-level build
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all loop whole-loop loop-behavioural crossings build measure fit cosim test check signoff pending clean

all: loop

loop: build
	signoff sim signoff/obeclk.toml loop --corner tt

whole-loop: build
	signoff sim signoff/obeclk.toml whole_loop --corner tt

loop-behavioural: build
	signoff sim signoff/obeclk.toml loop_behavioural --corner tt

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

check: test signoff

# signoff counts a bench as one core. The loop benches run up to three simulators each and two for most of their
# time, the model and drift benches three and the kick bench two. Four benches at a time ran 9 to 12 simulators for
# most of the first half hour and 3 to 7 after it, and took 385 CPU-minutes.
SIGNOFF_JOBS ?= 4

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
