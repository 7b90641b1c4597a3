CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all column column-wait rtl test test-python test-rtl signoff loop clean

all: column

# ONE COLUMN AT TYPICAL
column: rtl
	signoff sim signoff/bridgekey.toml column --corner tt
	@grep '^row ' build/signoff/bridgekey.sim.column/spec/column/tt/post.log

# A column that stops early and waits 128 periods in reset; about 17 minutes a corner, outside CI.
column-wait: rtl
	signoff sim signoff/bridgekey.toml column_wait --corner $(or $(CORNER),ss_cold)
	@grep '^row ' build/signoff/bridgekey.sim.column_wait/spec/column_wait/*/post.log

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
