# ============================================================================
# Makefile             build, simulate, test and sign off ilmix
# ============================================================================

CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))
BENCHES := compression offset iq_conversion conversion power divider noise
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all build layout rules sim test signoff $(CONFIGS:%=signoff-%) diagnostic offset-200 \
        plots model-plots model-records layout-plot clean lo-drive iref-range ports if-port \
        divider-range iq-records model-check compression-stretch-plot

all: test

# Python packages
build:
	python3 -m compileall -q measure model rules

# Drawn core from the kit's PCells
layout: build/layout/ilmix_core.gds

build/layout/ilmix_core.gds: layout/ilmix_core.py
	$(KLAYOUT) -r layout/ilmix_core.py

# LU.b and wide-line spacing of the drawn core
rules: layout
	python3 -m rules build/layout/ilmix_core.gds

# Every bench at typical
# One signoff sim a bench, side by side, and make prints each bench's output
# whole as that bench ends, longest benches first. Each bench takes one core,
# and the offset bench's 30 samples take the cores left over.
SIM_OFFSET_CORES = $(shell echo $$(( $(CORES) > $(words $(BENCHES)) ? $(CORES) - $(words $(BENCHES)) + 1 : 1 )))

.PHONY: $(BENCHES:%=sim-%)

sim: build layout
	@echo "$(words $(BENCHES)) benches at tt on $(CORES) cores, each printed as it ends"
	@$(MAKE) --no-print-directory -O -k -j $(CORES) $(BENCHES:%=sim-%)

$(BENCHES:%=sim-%): sim-%:
	signoff sim signoff/ilmix.toml $* --corner tt -j $(if $(filter offset,$*),$(SIM_OFFSET_CORES),1)

# What CI runs
test: build layout
	python3 -m pytest -q tests
	$(MAKE) rules
	$(MAKE) signoff
	@echo "Minutes by configuration and bench:"
	@$(MAKE) --no-print-directory run-time
	@echo "Open items in signoff/pending:"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

# ----------------------------------------------------------------------------
# Sign-off lanes
# ----------------------------------------------------------------------------
# On 8 cores or more the mixer's configuration takes all cores but three, the
# crossings run on a lane of two cores, and the margins and then the drawn
# core on a lane of one, side by side. Below 8 cores the configurations run
# one after another on every core. So no more runs than cores go at once, and
# each run's time is its CPU time. GNU time records each configuration's wall
# and CPU seconds in build/run-time.

CORES          := $(shell nproc)
LANE_MIXER     := ilmix
LANE_FIRST     := crossings
LANE_SECOND    := margins ilmix_core
MIXER_CORES    := $(shell expr $(CORES) - 3)
CROSSING_CORES := 2
JOBS           ?= $(CORES)

ifneq ($(sort $(LANE_MIXER) $(LANE_FIRST) $(LANE_SECOND)),$(sort $(CONFIGS)))
$(error the sign-off lanes do not hold every configuration in signoff/: $(sort $(CONFIGS)))
endif

.PHONY: lane-mixer lane-first lane-second run-time

signoff: layout
	@rm -rf build/run-time
	@mkdir -p build/run-time
ifeq ($(shell test $(CORES) -ge 8 && echo wide),wide)
	$(MAKE) --no-print-directory -O -k -j 3 lane-mixer lane-first lane-second
else
	$(MAKE) --no-print-directory -k -j 1 $(CONFIGS:%=signoff-%) JOBS=$(CORES)
endif

# Each lane runs its configurations one after another, and goes on past a failure.
LANE = status=0; for config in $(1); do $(MAKE) --no-print-directory signoff-$$config JOBS=$(2) || status=1; done; exit $$status

lane-mixer:
	@$(call LANE,$(LANE_MIXER),$(MIXER_CORES))

lane-first:
	@$(call LANE,$(LANE_FIRST),$(CROSSING_CORES))

lane-second:
	@$(call LANE,$(LANE_SECOND),1)

$(CONFIGS:%=signoff-%): signoff-%:
	/usr/bin/time -f "%e %U %S" -o build/run-time/$*.time signoff run -j $(JOBS) signoff/$*.toml

# Minutes by configuration and bench of the last whole sign-off
run-time:
	python3 doc/run_time.py build

# Branch currents and saturation margins on the schematic, every corner of margins.toml
diagnostic: build
	signoff sim signoff/margins.toml diagnostic -j 3 --out build/diagnostic

# Offset over 200 samples, outside CI
offset-200: build layout
	signoff sim signoff/ilmix.toml offset --corner tt --samples 200 --out build/offset-200

# Two-tone intercept at one corner, core extracted, outside CI
.PHONY: two-tone
CORNER       ?= tt
TWO_TONE_OUT ?= build/two-tone/$(CORNER)
two-tone: build layout
	signoff sim bench/records.toml two_tone --corner $(CORNER) --out $(TWO_TONE_OUT)

# The model's two time scales against one solve through whole IF periods, at tt, outside CI
.PHONY: model-check
MODEL_CHECK_OUT := build/model-check
model-check: build layout
	signoff sim signoff/ilmix.toml model --corner tt --out $(MODEL_CHECK_OUT)
	OPENBLAS_NUM_THREADS=1 python3 -m model.check $(MODEL_CHECK_OUT)/spec/model/tt 3.3

# Datasheet curves from the last whole runs of ilmix.toml and margins.toml
plots:
	python3 doc/plots.py build/signoff doc/plots

# Model curves from the last whole run of ilmix.toml
model-plots:
	python3 doc/model_plots.py build/signoff doc/plots

# Model against the compression and noise rows, from the last whole run of ilmix.toml
# RUN names the commit of that run.
RUN ?= $(shell git rev-parse --short HEAD)
model-records:
	python3 doc/model_records.py build/signoff $(RUN) > build/model-against-transistors.md
	mv build/model-against-transistors.md doc/notes/model-against-transistors.md

# Trade of the compression stretch levers, from the table of the model runs
compression-stretch-plot:
	python3 doc/compression_stretch_plot.py plot doc/notes/compression-stretch.csv doc/plots/compression_stretch.png

# Picture of the drawn core
layout-plot: layout
	$(KLAYOUT) -r doc/layout_plot.py

# ----------------------------------------------------------------------------
# Datasheet records, outside CI
# ----------------------------------------------------------------------------
# signoff sim exits 1 when a row fails at a swept value, which is a finding
# here, so each sweep goes on and measure.sweep judges its runs. measure.sweep
# fails on a run that is missing, crashed or not read back at its value.

RECORDS     ?= build/records
RECORDS_J   ?= 2
# Peak EMF of each LO source for -9, -6, -3, 0 and +3 dBm from 50 ohm
LO_AMPLITUDES := 0.2244,0.31698,0.447,0.63246,0.89337
IREF_CURRENTS := 40u,45u,50u,55u,60u
CORNERS     := tt,ss_cold,ss_hot,ff_cold,ff_hot

# LO drive range at ff_hot, schematic
lo-drive: build
	-signoff sim signoff/ilmix.toml conversion compression --corner ff_hot --schematic \
	    --at lo_amplitude=$(LO_AMPLITUDES) -j $(RECORDS_J) --out $(RECORDS)/lo-drive
	signoff sim bench/records.toml drive_level --corner ff_hot --schematic -j $(RECORDS_J) \
	    --at lo_amplitude=$(LO_AMPLITUDES) --out $(RECORDS)/lo-drive-level
	python3 -m measure.sweep lo_amplitude $(LO_AMPLITUDES) $(RECORDS)/lo-drive $(RECORDS)/lo-drive-level \
	    conversion:ff_hot compression:ff_hot drive_level:ff_hot

# iref range, conversion at ff_hot and tt, compression at ss_cold, schematic
iref-range: build
	-signoff sim signoff/ilmix.toml conversion --corner ff_hot,tt --schematic \
	    --at iref_current=$(IREF_CURRENTS) -j $(RECORDS_J) --out $(RECORDS)/iref-conversion
	-signoff sim signoff/ilmix.toml compression --corner ss_cold --schematic \
	    --at iref_current=$(IREF_CURRENTS) -j $(RECORDS_J) --out $(RECORDS)/iref-compression
	signoff sim bench/records.toml drive_level --corner ff_hot,tt,ss_cold --schematic -j $(RECORDS_J) \
	    --at iref_current=$(IREF_CURRENTS) --out $(RECORDS)/iref-level
	python3 -m measure.sweep iref_current $(IREF_CURRENTS) $(RECORDS)/iref-conversion \
	    $(RECORDS)/iref-compression $(RECORDS)/iref-level conversion:ff_hot conversion:tt \
	    compression:ss_cold drive_level:ff_hot drive_level:tt drive_level:ss_cold

# rf and LO input impedances at 868 MHz, core extracted
ports: build layout
	signoff sim bench/records.toml ports --corner $(CORNERS) -j $(RECORDS_J) --out $(RECORDS)/ports
	python3 -m measure.runs $(RECORDS)/ports ports $(CORNERS) \
	    $(foreach pin,rf lo_p lo_n,$(foreach part,resistance_ohm reactance_ohm parallel_resistance_ohm \
	    parallel_capacitance_ff reflection_magnitude reflection_degrees,$(pin)_$(part)))

# IF common mode with the LO running and output impedance, core extracted
if-port: build layout
	signoff sim bench/records.toml if_port --corner $(CORNERS) -j $(RECORDS_J) --out $(RECORDS)/if-port
	python3 -m measure.runs $(RECORDS)/if-port if_port $(CORNERS) if_p_mean if_n_mean if_common_mode \
	    output_20k_resistance_ohm output_20k_reactance_ohm output_2meg_resistance_ohm output_2meg_reactance_ohm

# ----------------------------------------------------------------------------
# Records of the I/Q pair, outside CI
# ----------------------------------------------------------------------------

DIVIDER_FREQUENCIES := 1.5g,1.6g,1.7g,1.8g,1.9g,2.0g
IQ_FIGURES          := cg_i_db cg_q_db gain_imbalance_db phase_error_deg image_rejection_db sign

# Divider range over 2LO frequency and level, tt, ss_cold and ff_hot, schematic
divider-range: build
	-signoff sim signoff/ilmix.toml divider --corner tt,ss_cold,ff_hot \
	    --at lo2_frequency=$(DIVIDER_FREQUENCIES) -j $(RECORDS_J) --out $(RECORDS)/divider-frequency
	-signoff sim signoff/ilmix.toml divider --corner tt,ss_cold,ff_hot \
	    --at lo2_amplitude=$(LO_AMPLITUDES) -j $(RECORDS_J) --out $(RECORDS)/divider-level
	python3 doc/divider_range_plot.py $(RECORDS)/divider-frequency $(RECORDS)/divider-level \
	    doc/plots/divider_range.png

# Pair's compression at ss_cold and ff_wcs_cold, its power at tt, and its sign
# for a tone below the LO at tt, cores extracted. The sign run fails the image
# rejection row by design, so its exit status is not taken.
iq-records: build layout
	signoff sim bench/records.toml iq_compression --corner ss_cold,ff_wcs_cold -j $(RECORDS_J) \
	    --out $(RECORDS)/iq-compression
	signoff sim bench/records.toml iq_power --corner tt --out $(RECORDS)/iq-power
	-signoff sim signoff/ilmix.toml iq_conversion --corner tt --at rf_frequency=864.5meg \
	    --out $(RECORDS)/iq-sign
	python3 -m measure.runs $(RECORDS)/iq-compression iq_compression ss_cold,ff_wcs_cold \
	    icp1db_i_dbm icp1db_q_dbm icp1db_min_dbm sign
	python3 -m measure.runs $(RECORDS)/iq-power iq_power tt pdc_mw
	python3 -m measure.runs $(RECORDS)/iq-sign iq_conversion tt_rf_frequency_864.5meg $(IQ_FIGURES)

clean:
	rm -rf build measure/__pycache__ model/__pycache__ rules/__pycache__ tests/__pycache__
