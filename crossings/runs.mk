# Crossing runs

CONFIG ?= crossings/mau_refbuffer_crossings.toml
OUT ?= build/crossings
RUNS := $(shell tclsh crossings/make_record.tcl runs $(CONFIG))
FLAGS_oppoint := --schematic --at vref=0.8,1.0
FLAGS_ramp_oppoint := --at vramp=0.8,1.0

ifeq ($(RUNS),)
$(error no crossing runs listed from $(CONFIG))
endif

.PHONY: all
all: $(RUNS:%=$(OUT)/%.log)

# Keep going on exit 1, which is a missed or unmeasured row that the record shows.
$(OUT)/%.log:
	@mkdir -p $(@D)
	@echo "signoff sim $(*F) at $(*D)"
	@signoff sim $(CONFIG) $(*F) --corner $(*D) -j 1 $(FLAGS_$(*F)) --out $(OUT)/$* > $@.part 2>&1; \
	status=$$?; \
	if [ $$status -gt 1 ]; then cat $@.part; echo "signoff sim $(*F) at $(*D) ended with exit $$status" >&2; exit 1; fi; \
	sed -n 's/^row /  row /p; s/^$(*F) $(*D)/  $(*F) $(*D)/p' $@.part; \
	mv $@.part $@
