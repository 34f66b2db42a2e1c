# RELIQ

KIT ?= sky130hd
TCLSH ?= tclsh
export OMP_NUM_THREADS = 1

.PHONY: all nets macro extract lib lib-sample arcs three-state yparam macromodel proofs qa qa-sample test unit bench clean

all: macro

# Tools of each target that make was asked for. The target check refuses an unknown kit or a
# missing tool before the first step of any target below that uses the kit.
tools_extract = signoff
tools_lib = signoff ngspice
tools_lib-sample = signoff ngspice
tools_yparam = ngspice
tools_macromodel = signoff ngspice
tools_proofs = signoff ngspice
tools_arcs = signoff ngspice
tools_three-state = signoff ngspice
tools_qa = signoff ngspice sta gnuplot
tools_qa-sample = signoff ngspice sta gnuplot
tools_unit = ngspice sta yosys signoff gnuplot
TOOLS = $(sort $(foreach goal,$(MAKECMDGOALS),$(tools_$(goal))))

.PHONY: check
check:
	$(TCLSH) bin/reliq check $(KIT) $(TOOLS)

nets macro extract yparam macromodel proofs unit: check

nets:
	$(TCLSH) tools/gen_nets.tcl $(KIT)

macro:
	$(TCLSH) bin/reliq macro $(KIT)

# the cell netlists that signoff simulates, for benches run outside signoff: signoff extract,
# or the kit's plain netlist prepared as signoff prepares it
extract:
	$(TCLSH) tools/extract.tcl $(KIT)

# the measured and released Liberty of the kit's cells, the whole library
lib: extract
	$(TCLSH) bin/reliq lib $(KIT)

# the cells that CI characterizes, compared with the committed library and laid over a copy of it
lib-sample: extract
	$(TCLSH) bin/reliq lib $(KIT) --sample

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

# the own check of the three-state tables between grid points, for the kits that have such cells
THREE_STATE_KITS = sky130hd
three-state: lib
	$(TCLSH) bin/reliq three-state $(KIT)

# QA of the shipped tables on every case net, with reports/qa_$(KIT).md; a three-state arc serves
# as reference when the own check passed it
qa: arcs $(if $(filter $(KIT),$(THREE_STATE_KITS)),three-state)
	$(TCLSH) bin/reliq qa $(KIT)

# the fixed QA sample that CI runs
qa-sample: arcs $(if $(filter $(KIT),$(THREE_STATE_KITS)),three-state)
	$(TCLSH) bin/reliq qa $(KIT) --sample

unit:
	$(TCLSH) tests/all.tcl

test:
	$(TCLSH) tests/run_ci.tcl

# fit time on two 20,000-node trees, and ngspice time of the full net, the model and the chosen
# netlist on the largest routed fixture nets of each kit and a 2,000-node net
bench:
	$(TCLSH) bin/reliq benchmark 20000 2000

clean:
	rm -rf build
