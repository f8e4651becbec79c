# mau-refbuffer

CONFIG := signoff/mau_refbuffer.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := openloop settle trim offset power macro
CORNER ?= tt
VREF ?= 0.8

.PHONY: all typical check test signoff oppoint trimdac crossings clean

all: typical

# run every transistor bench at tt and print its table
typical: | build
	@for bench in $(TYPICAL); do \
	  signoff sim $(CONFIG) $$bench --corner tt > build/$$bench.tt.log 2>&1 || { cat build/$$bench.tt.log; exit 1; }; \
	  grep '^row ' build/$$bench.tt.log || { cat build/$$bench.tt.log; exit 1; }; \
	done

# list the operating point at one corner and reference
oppoint:
	signoff sim $(CONFIG) oppoint --corner $(CORNER) --schematic --at vref=$(VREF)

# run the shortest benches at every crossing, two at a time, and write the record
crossings:
	rm -rf build/crossings
	$(MAKE) --no-print-directory -j2 -Otarget -f crossings/runs.mk
	tclsh crossings/make_record.tcl record crossings/mau_refbuffer_crossings.toml build/crossings doc/crossings.rst

# write the trim DAC netlist again from its script
trimdac:
	tclsh spice/make_trimdac.tcl

test: | build
	tclsh tests/test_trim.tcl
	tclsh spice/make_trimdac.tcl build/refbuf_trimdac.spice
	cmp spice/refbuf_trimdac.spice build/refbuf_trimdac.spice && echo "refbuf_trimdac.spice matches its script"

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build

build:
	mkdir -p build
