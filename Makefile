# ============================================================================
# Makefile  Build and sign off the lutile library
# ============================================================================

CARGO   ?= cargo
export CARGO_TARGET_DIR ?= $(CURDIR)/build/target
LUTILE  := $(CARGO_TARGET_DIR)/release/lutile
RUST    := Cargo.toml Cargo.lock $(wildcard src/*.rs)

# prints the wall time of one stage
STAGE = @start=$$(date +%s); $(1); status=$$?; \
	echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all cells lib views test signoff check clean

all: cells lib

$(LUTILE): $(RUST)
	$(CARGO) build --release --locked

cells: $(LUTILE)
	$(LUTILE) cell all -o build/cells

lib: $(LUTILE)
	$(LUTILE) lib -o build/lib

# ----------------------------------------------------------------------------
# Committed copies of the generated views
# ----------------------------------------------------------------------------

views: all
	cp build/cells/*.lef lef/
	cp build/cells/*.v verilog/
	cp build/lib/*.lib lib/

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	$(CARGO) test --release --locked

signoff: all
	signoff run signoff/lutile.toml

check:
	$(call STAGE,$(MAKE) --no-print-directory all,build)
	$(call STAGE,$(MAKE) --no-print-directory test,unit tests)
	$(call STAGE,signoff run signoff/lutile.toml,signoff)

clean:
	rm -rf build
