# RELIQ

KIT ?= sky130hd
TCLSH ?= tclsh
export OMP_NUM_THREADS = 1

.PHONY: all nets macro extract lib arcs yparam macromodel proofs qa qa-sample test unit bench clean

all: macro

nets:
	$(TCLSH) tools/gen_nets.tcl $(KIT)

macro:
	$(TCLSH) bin/reliq macro $(KIT)

# the cell netlists that signoff simulates, for benches run outside signoff: signoff extract,
# or the kit's plain netlist prepared as signoff prepares it
extract:
	$(TCLSH) tools/extract.tcl $(KIT)

# the measured and released Liberty of the kit's cells
lib: extract
	$(TCLSH) bin/reliq lib $(KIT)

yparam: macro
	$(TCLSH) bin/reliq bench yparam $(KIT)

macromodel: macro extract
	$(TCLSH) bin/reliq bench macromodel $(KIT)

# both proof benches of the macromodels, outside signoff
proofs: macro extract
	$(TCLSH) bin/reliq bench yparam $(KIT)
	$(TCLSH) bin/reliq bench macromodel $(KIT)

# signoff's liberty, logic and arcs checks of the measured library, which QA reads
arcs: lib
	signoff run signoff/$(KIT)_measured.toml --only liberty,logic,arcs

# QA of the shipped tables on every case net, with reports/qa_$(KIT).md
qa: arcs
	$(TCLSH) bin/reliq qa $(KIT)

# the fixed QA sample that CI runs
qa-sample: arcs
	$(TCLSH) bin/reliq qa $(KIT) --sample

unit:
	$(TCLSH) tests/all.tcl

test:
	$(TCLSH) tests/run_ci.tcl

bench:
	$(TCLSH) bin/reliq benchmark 20000 2000

clean:
	rm -rf build
