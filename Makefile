PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test signoff clean enfall search

all: seq extract model

include mk/seq.mk
include mk/layout.mk
include mk/model.mk
include mk/datasheet.mk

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

# review cases outside CI, each writing its own folder under build/outside
OUTSIDE = signoff sim benches/outside.toml
.PHONY: findings crossings no-bias leads-doubled short-enable idle-pulse burst unjoined

findings: crossings no-bias leads-doubled short-enable idle-pulse enfall

crossings: all
	$(OUTSIDE) shaper bias sleep --corner ff_low,ff_cold,ss_passive_fast,ff_passive_slow --samples 0 --out build/outside/crossings

no-bias: all
	$(OUTSIDE) pulse --corner slow,fast --at iref=0 --out build/outside/no_bias
	$(OUTSIDE) shaper --corner tt,slow,slow_hot,fast --samples 0 --at iref=0 --out build/outside/no_bias_width
	$(OUTSIDE) enfall --corner slow,fast --at delta=-30p --out build/outside/enable_after_trigger

leads-doubled: all
	$(OUTSIDE) pulse --corner tt,slow_hot --at lead=2 --out build/outside/leads_doubled

short-enable: all
	$(OUTSIDE) wakeup_glitch --corner tt,slow --out build/outside/short_enable

idle-pulse: all
	$(OUTSIDE) pulse_idle --corner fast --out build/outside/idle_pulse

burst: all
	$(OUTSIDE) burst --corner tt,slow_hot,fast --out build/outside/burst

# the pulse bench on the drawn core's fingers as Magic writes them, not joined into the schematic's instances
# (the datasheet's Electrical characteristics section and the note on joined fingers; about 1900 devices, so one
# corner unless CORNER names more)
CORNER ?= tt
unjoined: all
	$(OUTSIDE) pulse --corner $(CORNER) -D core=tx_pa_core --out build/outside/unjoined
