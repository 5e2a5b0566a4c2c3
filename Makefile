# ============================================================================
# Makefile  Build and sign off the lutile library
# ============================================================================

CARGO   ?= cargo
export CARGO_TARGET_DIR ?= $(CURDIR)/build/target
LUTILE  := $(CARGO_TARGET_DIR)/release/lutile
RUST    := Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)
CORNERS ?= tt ss ff
PDK_ROOT ?= /opt/pdk
BLOCK   := $(CURDIR)/build/block
KIT     := $(BLOCK)/kit

# prints the wall time of one stage
STAGE = @start=$$(date +%s); $(1); status=$$?; \
	echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all cells lib char block blocksta views test signoff check clean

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
# OpenROAD block of the adder
# ----------------------------------------------------------------------------
# It reads the cell views and the typical Liberty that make char writes, and does not
# build the cells again, which would drop the Verilog views' specify blocks.  The kit
# files that the tools read are copied under build/.

BLOCK_ENV = ROOT=$(CURDIR) BLOCK_DIR=$(BLOCK) DESIGN=add4 TAP_DISTANCE=14.26 \
	TECH_LEF=$(KIT)/sky130_fd_sc_hd__nom.tlef

block: $(LUTILE)
	@test -f build/lib/lutile__tt_025C_1v80.lib || { echo "no typical Liberty: run make char first"; exit 1; }
	rm -rf $(BLOCK)
	$(LUTILE) block tests/cases/add4.toml -o $(BLOCK)
	mkdir -p $(KIT)
	cp $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef $(KIT)/
	cp $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.map $(KIT)/
	$(BLOCK_ENV) openroad -exit -no_init -threads 1 flow/block/block.tcl > $(BLOCK)/openroad.log 2>&1 \
		|| { tail -20 $(BLOCK)/openroad.log; exit 1; }
	$(BLOCK_ENV) klayout -zz -r flow/block/stream.py
	@grep "Design area" $(BLOCK)/openroad.log

# Timing of the routed block at each corner: OpenRCX with the kit's rules and OpenSTA
# (flow/block/sta.tcl), judged against the block rows of the specification.  signoff
# cannot run this bench (signoff/pending), so it stands in for those rows in check.
blocksta: $(LUTILE)
	@test -f $(BLOCK)/add4.odb || { echo "no routed block: run make block first"; exit 1; }
	@for corner in $(CORNERS); do \
		$(LUTILE) blocksta $(BLOCK) --corner $$corner --limits signoff/lutile.limits.toml || exit 1; \
	done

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
	$(call STAGE,$(MAKE) --no-print-directory block,block)
	$(call STAGE,$(MAKE) --no-print-directory blocksta,block timing)
	$(call STAGE,$(MAKE) --no-print-directory test,unit tests)
	$(call STAGE,signoff run signoff/lutile.toml,signoff)

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Flip-flop load and clock slew sweep
# ----------------------------------------------------------------------------
# Not part of check. It reads the netlist that signoff extract writes during
# make char, and writes the report and the points that the datasheets read.

.PHONY: dffdrive

dffdrive: $(LUTILE)
	@test -f build/extracted/lu_rzdff_1.spice || { echo "no extracted lu_rzdff_1: run make char first"; exit 1; }
	LUTILE=$(LUTILE) benches/dffdrive/run.sh lu_rzdff_1 build/extracted/lu_rzdff_1.spice
