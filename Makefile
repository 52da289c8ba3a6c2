SHELL    := /bin/bash
MAGIC    ?= magic
MAGICRC  ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF  ?= signoff
TCLSH    ?= tclsh
CONFIG   := signoff/olitile.toml
JOBS     ?=
CORES    := $(if $(JOBS),-j $(JOBS))

# Every Magic run and every own test needs the kit, so a missing kit stops
# make before the first of them.
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; export PDK_ROOT as the folder that holds sky130A)
else ifeq ($(wildcard $(MAGICRC)),)
$(error no Magic set-up at $(MAGICRC); PDK_ROOT must be the folder that holds sky130A)
endif
endif

LEAVES := dcts dcts_n clkinv clkinv_wide mim2p welltap detpnp
GDS    := $(patsubst %,build/gds/%.gds,$(LEAVES))
SOURCES := $(wildcard tcl/*.tcl) $(wildcard mag/*.mag) $(wildcard cells/*.spice)
MAGICRUN = $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC)

PUMP := olitile::dickson -stages 6 -cfly 10p -dcts pmos
PAIR := olitile::pair -dev nfet_01v8_lvt -w 2 -l 0.5 -m 4 -pattern ABBA -dummies 1 -name pair_abba
MIRROR := olitile::mirror -dev pfet_01v8 -ratio 1:4 -l 2
RINGS := olitile::guardring -cell pair_abba -type p+ -width 0.5; \
	olitile::guardring -cell pair_abba -type n+ -width 0.5 -name pair_abba_nring; \
	olitile::guardring -cell mirror_1to4 -type p+ -width 0.5; \
	olitile::guardring -cell mirror_1to4 -type n+ -width 0.5 -name mirror_1to4_nring
RINGED := pair_abba_ring pair_abba_nring mirror_1to4_ring mirror_1to4_nring
MIMARRAY := olitile::mimarray -unit 2p -n 5
DETECTOR := olitile::leveldet -trip 1.2 -hyst 0.1

.PHONY: all pump detector primitives ring views test own-tests signoff drc lvs pex spec extract study mc-long mc-long-pump mc-long-detector clean

all: $(GDS) pump detector primitives views

views: build/osdi/dickson.osdi build/osdi/leveldet.osdi

build/osdi/%.osdi: views/veriloga/%.va
	@mkdir -p build/osdi
	openvaf $< -o $@

pump: build/mag/dickson6.mag build/netlist/dickson6.spice build/mag/sizes.done build/lef/dickson6.lef

# PUMP
build/mag/dickson6.mag: $(SOURCES)
	@mkdir -p build/mag build/gds
	rm -f $@
	$(MAGICRUN) <<<"source tcl/olitile.tcl; addpath mag; $(PUMP); gds write build/gds/dickson6.gds; quit -noprompt" >build/mag/dickson6.log 2>&1
	@test -s $@ || { tail -5 build/mag/dickson6.log; echo "the tiler wrote no $@"; exit 1; }

build/lef/dickson6.lef: build/mag/dickson6.mag
	@mkdir -p build/lef
	$(MAGICRUN) <<<"addpath mag; load build/mag/dickson6; lef write build/lef/dickson6.lef -hide; quit -noprompt" >build/lef/dickson6.log 2>&1
	@test -s $@ || { tail -5 build/lef/dickson6.log; exit 1; }

# Smallest and largest stage counts, built and checked beside the pump.
build/mag/sizes.done: $(SOURCES)
	@mkdir -p build/mag
	rm -f $@ build/mag/dickson2_4p.mag build/mag/dickson12_2p.mag
	$(MAGICRUN) <<<"source tcl/olitile.tcl; addpath mag; olitile::dickson -stages 2 -cfly 4p; olitile::dickson -stages 12 -cfly 2p; quit -noprompt" >build/mag/sizes.log 2>&1
	$(TCLSH) <<<"source tcl/olitile.tcl; olitile::netlist dickson -stages 2 -cfly 4p; olitile::netlist dickson -stages 12 -cfly 2p"
	@test -s build/mag/dickson2_4p.mag && test -s build/mag/dickson12_2p.mag || { tail -5 build/mag/sizes.log; exit 1; }
	touch $@

build/netlist/dickson6.spice: $(SOURCES)
	$(TCLSH) <<<"source tcl/olitile.tcl; olitile::netlist $(subst olitile::,,$(PUMP))"

# DETECTOR
detector: build/mag/leveldet.mag build/netlist/leveldet.spice build/lef/leveldet.lef

build/mag/leveldet.mag: $(SOURCES)
	@mkdir -p build/mag build/gds
	rm -f $@
	$(MAGICRUN) <<<"source tcl/olitile.tcl; addpath mag; $(DETECTOR); gds write build/gds/leveldet.gds; quit -noprompt" >build/mag/leveldet.log 2>&1
	@test -s $@ || { tail -5 build/mag/leveldet.log; echo "the generator wrote no $@"; exit 1; }

build/lef/leveldet.lef: build/mag/leveldet.mag
	@mkdir -p build/lef
	$(MAGICRUN) <<<"addpath mag; load build/mag/leveldet; lef write build/lef/leveldet.lef -hide; quit -noprompt" >build/lef/leveldet.log 2>&1
	@test -s $@ || { tail -5 build/lef/leveldet.log; exit 1; }

build/netlist/leveldet.spice: $(SOURCES)
	$(TCLSH) <<<"source tcl/olitile.tcl; olitile::netlist $(subst olitile::,,$(DETECTOR))"

# PRIMITIVES
primitives: build/mag/pair_abba.mag build/netlist/pair_abba.spice build/mag/mirror_1to4.mag build/netlist/mirror_1to4.spice \
	ring build/mag/mimarray_2p5.mag build/netlist/mimarray_2p5.spice

ring: build/mag/rings.done

build/mag/pair_abba.mag: $(SOURCES)
	@mkdir -p build/mag build/gds
	rm -f $@
	$(MAGICRUN) <<<"source tcl/olitile.tcl; addpath mag; $(PAIR); gds write build/gds/pair_abba.gds; quit -noprompt" >build/mag/pair_abba.log 2>&1
	@test -s $@ || { tail -5 build/mag/pair_abba.log; echo "the generator wrote no $@"; exit 1; }

build/netlist/pair_abba.spice: $(SOURCES)
	$(TCLSH) <<<"source tcl/olitile.tcl; olitile::netlist $(subst olitile::,,$(PAIR))"

build/mag/mirror_1to4.mag: $(SOURCES)
	@mkdir -p build/mag build/gds
	rm -f $@
	$(MAGICRUN) <<<"source tcl/olitile.tcl; addpath mag; $(MIRROR); gds write build/gds/mirror_1to4.gds; quit -noprompt" >build/mag/mirror_1to4.log 2>&1
	@test -s $@ || { tail -5 build/mag/mirror_1to4.log; echo "the generator wrote no $@"; exit 1; }

build/netlist/mirror_1to4.spice: $(SOURCES)
	$(TCLSH) <<<"source tcl/olitile.tcl; olitile::netlist $(subst olitile::,,$(MIRROR))"

# RINGS
# The ring generator reads the enclosed cell's layout and schematic. Every
# ring is drawn in one Magic run, because each run adds its ring to the list
# build/ringed and two runs at once could lose an entry. The list is kept
# across rebuilds, since it also names the rings drawn by hand into build/.
build/mag/rings.done: build/mag/pair_abba.mag build/netlist/pair_abba.spice build/mag/mirror_1to4.mag build/netlist/mirror_1to4.spice $(SOURCES)
	@mkdir -p build/mag build/gds
	rm -f $@ $(patsubst %,build/mag/%.mag,$(RINGED))
	$(MAGICRUN) <<<"source tcl/olitile.tcl; addpath mag; addpath build/mag; $(RINGS); foreach ring {$(RINGED)} {load \$$ring; gds write build/gds/\$$ring.gds}; quit -noprompt" >build/mag/rings.log 2>&1
	$(TCLSH) <<<"source tcl/olitile.tcl; $(subst olitile::,olitile::netlist ,$(RINGS))"
	@for ring in $(RINGED); do test -s build/mag/$$ring.mag || { tail -5 build/mag/rings.log; echo "the generator wrote no build/mag/$$ring.mag"; exit 1; }; done
	touch $@

build/mag/mimarray_2p5.mag: $(SOURCES)
	@mkdir -p build/mag build/gds
	rm -f $@
	$(MAGICRUN) <<<"source tcl/olitile.tcl; addpath mag; $(MIMARRAY); gds write build/gds/mimarray_2p5.gds; quit -noprompt" >build/mag/mimarray_2p5.log 2>&1
	@test -s $@ || { tail -5 build/mag/mimarray_2p5.log; echo "the generator wrote no $@"; exit 1; }

build/netlist/mimarray_2p5.spice: $(SOURCES)
	$(TCLSH) <<<"source tcl/olitile.tcl; olitile::netlist $(subst olitile::,,$(MIMARRAY))"

# LEAF GDS
build/gds/%.gds: mag/%.mag
	@mkdir -p build/gds
	cd mag && $(MAGICRUN) <<<"load $*; gds write ../build/gds/$*.gds; quit -noprompt" >../build/gds/$*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# TESTS
# The last line counts the own tests and the signoff run as one more test.
test:
	@mkdir -p build/test
	@$(TCLSH) tests/all.tcl | tee build/test/own.txt; own=$${PIPESTATUS[0]}; \
	$(SIGNOFF) run $(CONFIG) $(CORES); verdict=$$?; \
	echo; echo "OPEN ITEMS (signoff/pending)"; grep -v '^\s*$$' signoff/pending; echo; \
	passed=$$(sed -n 's/^own tests: \([0-9]*\) passed, \([0-9]*\) failed.*/\1/p' build/test/own.txt); \
	failed=$$(sed -n 's/^own tests: \([0-9]*\) passed, \([0-9]*\) failed.*/\2/p' build/test/own.txt); \
	if [ -z "$$passed" ]; then passed=0; failed=1; elif [ $$own -ne 0 ] && [ $$failed -eq 0 ]; then failed=1; fi; \
	if [ $$verdict -eq 0 ]; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	echo "$$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

own-tests:
	$(TCLSH) tests/all.tcl

signoff:
	$(SIGNOFF) run $(CONFIG) $(CORES)

drc lvs pex spec:
	$(SIGNOFF) run $(CONFIG) --only $@ $(CORES)

extract:
	$(SIGNOFF) extract $(CONFIG)

# STUDIES
study:
	$(TCLSH) benches/study/run.tcl attempt3

# 500 fixed-seed mismatch samples, outside CI.
mc-long: mc-long-pump mc-long-detector

mc-long-pump:
	$(SIGNOFF) sim $(CONFIG) pump_start --corner ss --at temp=-10 --at vdd=0.40 --samples 500

mc-long-detector:
	$(SIGNOFF) sim $(CONFIG) det_sweep --corner tt --at temp=27 --samples 500

clean:
	rm -rf build
