# ============================================================================
# Makefile  Build and sign off the lutile library
# ============================================================================

CARGO   ?= cargo
export CARGO_TARGET_DIR ?= $(CURDIR)/build/target
LUTILE  := $(CARGO_TARGET_DIR)/release/lutile
RUST    := Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)
CORNERS ?= tt ss ff

# prints the wall time of one stage
STAGE = @start=$$(date +%s); $(1); status=$$?; \
	echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all cells lib char views test signoff check clean

all: cells char

$(LUTILE): $(RUST)
	$(CARGO) build --release --locked

cells: $(LUTILE)
	$(LUTILE) cell all -o build/cells

lib: $(LUTILE)
	$(LUTILE) lib -o build/lib

# Liberty of each corner from the extracted cells, the Verilog views' specify
# blocks from the typical corner, and the datasheets
char: cells
	$(LUTILE) char -o build/lib --corners "$(CORNERS)" --datasheets build/doc/cells

# ----------------------------------------------------------------------------
# Committed copies of the generated views
# ----------------------------------------------------------------------------

views: all
	cp build/cells/*.lef lef/
	cp build/cells/*.v verilog/
	cp build/lib/*.lib lib/
	mkdir -p doc/cells
	cp build/doc/cells/*.rst doc/cells/

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	$(CARGO) test --release --locked

signoff: all
	signoff run signoff/lutile.toml

check:
	$(call STAGE,$(MAKE) --no-print-directory cells,build)
	$(call STAGE,$(MAKE) --no-print-directory char,characterisation)
	$(call STAGE,$(MAKE) --no-print-directory test,unit tests)
	$(call STAGE,signoff run signoff/lutile.toml,signoff)

clean:
	rm -rf build
