# RELIQ

KIT ?= sky130hd
TCLSH ?= tclsh
export OMP_NUM_THREADS = 1

.PHONY: all nets macro extract lib yparam macromodel qa test unit bench clean

all: macro

nets:
	$(TCLSH) tools/gen_nets.tcl $(KIT)

macro:
	$(TCLSH) bin/reliq macro $(KIT)

# the cell netlists that signoff simulates, for benches run outside signoff
extract:
	signoff extract signoff/$(KIT).toml

# the measured and released Liberty of the kit's cells
lib: extract
	$(TCLSH) bin/reliq lib $(KIT)

yparam: macro
	$(TCLSH) bin/reliq bench yparam $(KIT)

macromodel: macro extract
	$(TCLSH) bin/reliq bench macromodel $(KIT)

qa: macro extract
	$(TCLSH) bin/reliq bench yparam $(KIT)
	$(TCLSH) bin/reliq bench macromodel $(KIT)

unit:
	$(TCLSH) tests/all.tcl

test:
	$(TCLSH) tests/run_ci.tcl

bench:
	$(TCLSH) bin/reliq benchmark 20000 2000

clean:
	rm -rf build
