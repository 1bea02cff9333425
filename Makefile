# sarprobe: build, generate and sign off

SARPROBE = target/release/sarprobe
BLOCKS = switch driver bootstrap sampler buffer monitor

JOBS ?= $(shell nproc)

.PHONY: all tool tables sizes views generate guard-ring agree agree-buffer agree-sampler agree-monitor lock signoff test clean

all: views

tool:
	cargo build --release --locked

# The tables are committed; this remakes them from the kit, one ngspice run a corner and one
# more a corner for each finger width of the MOS width data.
tables: tool
	$(SARPROBE) sweep all -j $(JOBS)

sizes: tool
	$(SARPROBE) size monitor

views: sizes
	$(MAKE) generate

# Netlists, layouts and LEF from the sizes in build/sizing, without sizing again
generate: tool
	$(foreach block,$(BLOCKS),$(SARPROBE) generate $(block) &&) true

# The buffer's predictions against its own benches at tt, on the sizes and netlist in build
agree-buffer: tool
	$(SARPROBE) agree buffer -j $(JOBS)

# The sampler's predictions against sign-off's runs, so only after signoff run. A missed
# acceptance pair passes only while its row stands in the pending list.
agree-sampler: tool
	$(SARPROBE) agree sampler --pending signoff/pending

# The monitor's bandwidth and offset sigma at tt against sign-off's runs, so only after signoff
# run, or against the runs in RUNS. A missed pair passes only while its row stands in the
# pending list.
RUNS ?= build/signoff/monitor/spec
agree-monitor: tool
	$(SARPROBE) agree monitor --runs $(RUNS) --pending signoff/pending

# All three run, and any failing fails the target
agree: tool
	status=0; \
	$(SARPROBE) agree buffer -j $(JOBS) || status=1; \
	$(SARPROBE) agree sampler --pending signoff/pending || status=1; \
	$(SARPROBE) agree monitor --pending signoff/pending || status=1; \
	exit $$status

# The project's guard-ring check on the monitor, generated again from the sizes in build/sizing
guard-ring: tool
	$(SARPROBE) generate monitor
	klayout -b -r checks/guard_ring.py -rd gds=build/gds/monitor.gds -rd blocks=build/gds/monitor.blocks

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: views
	signoff run signoff/monitor.toml

test:
	cargo test --release --locked --all-targets

clean:
	rm -rf build target
