PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test signoff clean enfall search

all: seq extract

include mk/seq.mk
include mk/layout.mk

test: all test-measure signoff

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build

# outside CI: TRIG swept across the fall of EN at the slow and fast corners
enfall: all
	signoff sim signoff/rieta.toml enfall --corner slow,fast --at delta=-0.1n,0.05n,0.2n,0.4n,1n --out build/enfall

# outside CI: stack width and network on the short stack bench at tt, slow, slow_hot and fast
search:
	$(PYTHON) -m benches.search --out build/search
