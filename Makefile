# nowell-readout: column readout macro on SKY130
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/readout.toml
SIGNOFF := signoff
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))

.PHONY: read test tests signoff layout layout-png figures headroom gain-steps crossings trim-planted montecarlo fpn snr gnuplot-nox benchmark clean

# typical pixel read with its figures
read:
	$(SIGNOFF) sim $(CONFIG) read --corner tt

# everything CI runs
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: tests layout signoff

tests:
	tclsh tests/run.tcl

# every configuration, whole, each timed; a FAIL or ERROR stops the run
signoff: layout
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  $(SIGNOFF) run $$config || exit 1; \
	  echo "$$config: $$(( $$(date +%s) - start )) s"; \
	done

# drawn blocks, one GDS each in build/layout, and their pictures for the datasheet
layout: $(DRAWN:%=build/layout/%.gds)

layout-png: layout
	$(PYTHON_EXE) layout/png.py $(DRAWN:%=build/layout/%.gds) doc/figures

build/layout/%.gds: layout/%.tcl layout/lib/draw.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@

# datasheet curves from the inl and noise benches at tt, run one after the other
figures: layout gnuplot-nox
	rm -rf build/figures
	$(SIGNOFF) sim $(CONFIG) inl --corner tt --out build/figures/inl
	$(SIGNOFF) sim $(CONFIG) noise --corner tt --out build/figures/noise
	tclsh doc/figures/curves.tcl build/figures
	gnuplot doc/figures/transfer.gp
	gnuplot doc/figures/noise.gp

# vds - vdsat of every OTA device at ss_cold and at the fast, hot, low-supply crossing
headroom:
	tclsh benches/headroom.tcl spice/ota.sp benches/headroom.sp
	$(SIGNOFF) sim $(CONFIG) headroom --corner ss_cold --schematic --out build/headroom/ss_cold
	$(SIGNOFF) sim $(CONFIG) headroom --corner ff_hot --at vdd=1.71 --schematic --out build/headroom/ff_hot_1v71
	@for run in ss_cold ff_hot_1v71; do \
	  grep -h "^min_margin_mv" build/headroom/$$run/spec/headroom/*/run.log | sed "s/^/$$run: /" || exit 1; \
	done

# test-step gain at every gain code, tt on transistors
gain-steps:
	$(SIGNOFF) sim $(CONFIG) gain_steps --corner tt --out build/gain_steps
	@grep -h "^\(gain\|step\)_pct" build/gain_steps/spec/gain_steps/tt/run.log

# each block's shortest bench at the crossings: slow and cold with cap low, fast and hot at 1.71 V
CROSSINGS := benches/crossings/crossings.toml
CROSSING_BENCHES := read settle inl stability dac startup noise stress
crossings:
	mkdir -p build
	@for corner in ss_cold_cap_low ff_hot_1v71; do \
	  for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner --out build/crossings/$$corner/$$bench \
	      > build/crossings.$$corner.$$bench.log 2>&1 & \
	  done; wait; \
	done
	tclsh benches/headroom.tcl spice/ota.sp benches/headroom.sp
	$(SIGNOFF) sim $(CROSSINGS) headroom --corner ss_cold_cap_low --schematic --out build/crossings/ss_cold_cap_low/headroom > build/crossings.ss_cold_cap_low.headroom.log 2>&1
	$(SIGNOFF) sim $(CROSSINGS) headroom --corner ff_hot_1v71 --schematic --out build/crossings/ff_hot_1v71/headroom > build/crossings.ff_hot_1v71.headroom.log 2>&1
	@for log in build/crossings.*.log; do echo "== $$log"; grep -E "^[a-z_]+ [a-z_0-9]+:" $$log | cut -c1-400; done

# trim with a planted charge offset of +58 and -58 mV, codes held at ss_cold and ff_hot
trim-planted:
	mkdir -p build
	@for planted in 58 -58; do \
	  for corner in ss_cold ff_hot; do \
	    $(SIGNOFF) sim $(CONFIG) trim --corner $$corner --samples 0 --at planted_offset_mv=$$planted \
	      --out build/trim_planted/$$corner/$$planted > build/trim_planted.$$corner.$$planted.log 2>&1 & \
	  done; \
	done; wait
	@for log in build/trim_planted.*.log; do echo "== $$log"; grep "^trim" $$log || exit 1; done

# 30 fixed-seed mismatch samples of the trim and parasitic benches at tt
montecarlo:
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 30 --out build/montecarlo/trim > build/montecarlo.trim.log 2>&1
	$(SIGNOFF) sim $(CONFIG) parasitic --corner tt --samples 30 --out build/montecarlo/parasitic > build/montecarlo.parasitic.log 2>&1
	@grep -h "mismatch" build/montecarlo.trim.log build/montecarlo.parasitic.log

# Model records, not run by CI. Each makes its own model bench run at tt on one ngspice
# thread, then runs Icarus in two jobs, so neither takes more than two cores.

# One record: the model bench at tt, then the record's script and its picture.
# $(1) is the record (model/$(1).tcl), $(2) the gnuplot variables and $(3) its script.
define model_record
	rm -rf build/$(1)
	mkdir -p build
	@start=$$(date +%s); \
	$(SIGNOFF) sim $(CONFIG) model --corner tt -j 1 --out build/$(1)/model > build/$(1).model.log 2>&1 \
	  || { tail -20 build/$(1).model.log; exit 1; }; \
	echo "model bench: $$(( $$(date +%s) - start )) s"; \
	tclsh model/$(1).tcl build/$(1)/model/spec/model/tt build/$(1) > build/$(1).log 2>&1 \
	  || { cat build/$(1).log; exit 1; }; \
	cat build/$(1).log; \
	gnuplot -e "$(2)" $(3) || exit 1; \
	echo "$(1): $$(( $$(date +%s) - start )) s"
endef

# column fixed-pattern noise of 1024 model columns, before and after the production trim
fpn: layout gnuplot-nox
	$(call model_record,fpn,data='build/fpn/fpn_map.dat'; output='doc/figures/fpn_map.png',model/fpn_map.gp)

# signal-to-noise of a model column from 0.1 to 40 fC, read noise and shot noise
snr: layout gnuplot-nox
	$(call model_record,snr,reads='build/snr/snr.dat'; curve='build/snr/snr_curve.dat'; output='doc/figures/snr.png',model/snr.gp)

gnuplot-nox:
	@command -v gnuplot >/dev/null || { \
	  sudo=""; [ "$$(id -u)" -eq 0 ] || sudo=sudo; \
	  export DEBIAN_FRONTEND=noninteractive; \
	  $$sudo apt-get update -q && $$sudo apt-get install -y -q gnuplot-nox; }
	@command -v gnuplot >/dev/null || { echo "gnuplot is not installed" >&2; exit 1; }

# one 10 us read on one core
benchmark:
	@start=$$(date +%s.%N); \
	taskset -c 0 $(SIGNOFF) sim $(CONFIG) benchmark --corner tt; \
	end=$$(date +%s.%N); \
	awk -v a=$$start -v b=$$end 'BEGIN { printf "one_read_s = %.1f\n", b - a }'

clean:
	rm -rf build
