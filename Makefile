# nowell-readout: column readout macro on SKY130
CONFIG := signoff/readout.toml
SIGNOFF := signoff
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))

.PHONY: read test tests signoff layout headroom benchmark crossings clean

# typical pixel read with its figures
read:
	$(SIGNOFF) sim $(CONFIG) read --corner tt

# everything CI runs
test: tests signoff

tests:
	tclsh tests/run.tcl

signoff:
	$(SIGNOFF) run $(CONFIG)

# drawn blocks, one GDS each in build/layout
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@

# vds - vdsat of every OTA device at ss_cold and at the fast, hot, low-supply crossing
headroom:
	tclsh benches/headroom.tcl spice/ota.sp benches/headroom.sp
	$(SIGNOFF) sim $(CONFIG) headroom --corner ss_cold --schematic
	$(SIGNOFF) sim $(CONFIG) headroom --corner ff_hot --at vdd=1.71 --schematic

# one 10 us read on one core
benchmark:
	@start=$$(date +%s.%N); \
	taskset -c 0 $(SIGNOFF) sim $(CONFIG) benchmark --corner tt; \
	end=$$(date +%s.%N); \
	awk -v a=$$start -v b=$$end 'BEGIN { printf "one_read_s = %.1f\n", b - a }'

clean:
	rm -rf build
