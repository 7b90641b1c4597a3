CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all column rtl test test-python test-rtl signoff loop clean

all: column

# ONE COLUMN AT TYPICAL
column: rtl
	signoff sim signoff/bridgekey.toml column --corner tt
	@grep '^row ' build/signoff/bridgekey.sim.column/spec/column/tt/post.log

rtl:
	$(MAKE) -C rtl cosim

# TESTS
test: test-python test-rtl signoff

test-python:
	python3 -m pytest -q tests

test-rtl:
	$(MAKE) -C rtl test synth

signoff: rtl
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

loop:
	python3 -m tools.loop_constants

clean:
	rm -rf build
