# sarprobe: build, generate and sign off

SARPROBE = target/release/sarprobe
BLOCKS = switch driver bootstrap sampler
SIZED = switch sampler
JOBS ?= $(shell nproc)

.PHONY: all tool tables sizes views lock signoff test clean

all: views

tool:
	cargo build --release --locked

# The tables are committed; this remakes them from the kit, one ngspice run a corner.
tables: tool
	$(SARPROBE) sweep all -j $(JOBS)

sizes: tool
	$(foreach block,$(SIZED),$(SARPROBE) size $(block) &&) true

views: sizes
	$(foreach block,$(BLOCKS),$(SARPROBE) generate $(block) &&) true

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: views
	signoff run signoff/monitor.toml

test:
	cargo test --release --locked --all-targets

clean:
	rm -rf build target
