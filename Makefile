# sarprobe: build, generate and sign off

SARPROBE = target/release/sarprobe
BLOCKS = switch

.PHONY: all tool sizes views lock signoff test clean

all: views

tool:
	cargo build --release --locked

sizes: tool
	$(foreach block,$(BLOCKS),$(SARPROBE) size $(block) &&) true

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
