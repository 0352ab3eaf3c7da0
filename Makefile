# ════════════════════════════════════════════════════════════════════════════
#  Makefile               spurguard-txclock builds, benches and sign-off
# ════════════════════════════════════════════════════════════════════════════

PYTHON  ?= .venv/bin/python
SPICE   := $(PYTHON) benches/spicerun.py
BUILD   := build
CORNER  ?= tt
space   := $() $()

BENCHES := ring bias dac bbpd refrx outbuf duty

.PHONY: all setup test loop signoff pending benches $(BENCHES) div window injection cosim behavioural \
        window-timeout injpath noise noise-plot step-up refgap stepcompare clockdelay wires bringup-check tuning tuning-corners crossings blocks rtl build logic model-plot clean

all: build test

# the control logic, the C bring-up and its shim, from source
build: rtl sw

# ── Set-up ────────────────────────────────────────────────────────────────

setup: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ── Tests ─────────────────────────────────────────────────────────────────

test: setup
	$(PYTHON) -m pytest -q tests

# ── Closed loop ───────────────────────────────────────────────────────────

loop: setup
	$(PYTHON) benches/loop/loop.py --corner $(CORNER) --rundir $(BUILD)/loop/$(CORNER) \
	    --plot $(if $(filter tt,$(CORNER)),doc/plots/lock_transient.png,$(BUILD)/loop/$(CORNER)/lock_transient.png)

step-up: setup
	$(PYTHON) benches/loop/loop.py --modes 4.0 --no-lock --step 1 --corner $(CORNER) \
	    --rundir $(BUILD)/step-up/$(CORNER)

# reference pulses left out of a locked run in every mode (MODES= narrows):
# one pulse, three in a row, and one followed by a stopped reference; then
# vdd stepped down by 12 mV and held in lock, at tt in the 4.0 GHz mode,
# whose figures are printed and judged nowhere
refgap: setup
	$(PYTHON) benches/loop/loop.py --step 0 --step-cycles 12 --gap 3 --gap 3,4,5 --gap 3,5- \
	    --corner $(CORNER) --rundir $(BUILD)/refgap/$(CORNER) $(if $(MODES),--modes $(MODES))
	$(PYTHON) benches/loop/loop.py --modes 4.0 --no-lock --no-step --droop 12m --corner tt \
	    --rundir $(BUILD)/refgap/droop_tt

# every row's figure at wire = 1 and 2 at every corner, into doc/wire_margins.rst;
# it repeats the sign-off's benches, so it stays out of CI.  SINGLE= names a
# sign-off run's folder whose figures stand for wire = 1, with SINGLE_NAME= the
# command that made it, and then only wire = 2 is run
wires: setup
	$(PYTHON) benches/wires/wires.py $(if $(SINGLE),--single $(SINGLE) --single-name "$(SINGLE_NAME)")

# the loop bench at the corners' steps and at STEP: every mode at tt, the
# 3.5 GHz mode at ss and ff, and the 3.5 GHz mode at tt at 1.25 ps;
# CORNERS=tt runs tt alone, as after a change to a circuit of the loop
STEP ?= 3.5p
CORNERS ?= tt,ss,ff
stepcompare: setup
	$(PYTHON) benches/loop/stepcompare.py --step $(STEP) --corners $(CORNERS) --rundir $(BUILD)/stepcompare

# lock runs at tt in the 4.0 GHz mode with the filter's clock 0, 60 and
# 120 ps late; the fine codes must agree cycle by cycle
CLOCK_DELAYS := 0p 60p 120p

# the three runs go side by side, their ngspice processes drawn from one pool
clockdelay: setup
	for delay in $(CLOCK_DELAYS); do \
	    $(PYTHON) benches/loop/loop.py --modes 4.0 --no-step --corner tt --clock-delay $$delay \
	        --rundir $(BUILD)/clockdelay/$$delay > $(BUILD)/clockdelay-$$delay.out 2>&1 & \
	    pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status
	$(PYTHON) benches/loop/clockdelay.py $(addprefix $(BUILD)/clockdelay/,$(CLOCK_DELAYS))

# ── Block benches (tt unless CORNER is set) ───────────────────────────────

benches: $(BENCHES) div window

$(BENCHES): setup
	$(SPICE) benches/$@/$@.sp $(BUILD)/bench/$@/$(CORNER) $(CORNER)

# TEMP and VDD override the corner's, for the crossings
div: setup
	$(PYTHON) benches/div/div.py --corner $(CORNER) --rundir $(BUILD)/bench/div/$(CORNER)$(if $(TEMP),_t$(TEMP))$(if $(VDD),_v$(VDD)) \
	    $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD))

# the blocks bench at the four crossings, outside CI
crossings: setup
	$(PYTHON) benches/crossings/crossings.py --benches blocks --table doc/crossings.rst

blocks: setup
	$(PYTHON) benches/blocks/blocks.py --corner $(CORNER) --rundir $(BUILD)/blocks/$(CORNER) \
	    $(if $(PARTS),--parts $(PARTS))

# the jitter estimate alone, on the table and injection-path runs of the
# blocks bench at the same corner (make blocks CORNER=...)
noise: setup
	$(PYTHON) benches/noise/noise.py --corner $(CORNER) --blocks $(BUILD)/blocks/$(CORNER) \
	    --rundir $(BUILD)/noise/$(CORNER) --plot $(BUILD)/noise/$(CORNER)/phase_noise.png

# phase noise by source in the worst mode, from the last make noise
noise-plot: setup
	$(PYTHON) benches/noise/plot.py $(BUILD)/noise/$(CORNER)/noise.json doc/plots/phase_noise.png

# The C bring-up against the model in every mode, at each corner on a short
# ring run and the injection figures of tests/cases/model/params_CORNER.json;
# it fails when the bring-up ends without lock in any mode.  A fault's
# command gets no corner from signoff, so all three run side by side.
BRINGUP_CORNERS ?= $(or $(SIGNOFF_CORNER),tt ss ff)

bringup-check:
	mkdir -p $(BUILD)/bringup-check
	for corner in $(BRINGUP_CORNERS); do \
	    $(PYTHON) benches/blocks/bringup.py --corner $$corner --rundir $(BUILD)/bringup-check/$$corner \
	        > $(BUILD)/bringup-check/$$corner.out 2>&1 & \
	    pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(BRINGUP_CORNERS); do cat $(BUILD)/bringup-check/$$corner.out; done; exit $$status

tuning: setup
	$(PYTHON) benches/ring/tuning.py --corner $(CORNER) --rundir $(BUILD)/tuning/$(CORNER) \
	    --plot $(BUILD)/tuning/$(CORNER)/tuning.png

# tuning curves at tt, ss and ff in one plot, from the blocks bench's ring part
tuning-corners: setup
	for c in tt ss ff; do \
	    $(PYTHON) benches/blocks/blocks.py --parts ring --corner $$c \
	        --rundir $(BUILD)/tuning-corners/$$c || exit 1; done
	$(PYTHON) benches/ring/plot_corners.py doc/plots/tuning_corners.png \
	    $(BUILD)/tuning-corners/tt/params.json $(BUILD)/tuning-corners/ss/params.json \
	    $(BUILD)/tuning-corners/ff/params.json

window: setup
	$(PYTHON) benches/window/window.py --corner $(CORNER) --rundir $(BUILD)/window/$(CORNER)

# the injection-path bench in every mode, bands and presets from free runs
injpath: setup
	$(PYTHON) benches/injpath/injpath.py --corner $(CORNER) --rundir $(BUILD)/injpath/$(CORNER) \
	    $(if $(MODES),--modes $(MODES)) $(if $(LADDER),--ladder $(LADDER))

# the time-out alone in the 3.5 and 4.5 GHz modes at wire = 1 and 2; AT
# takes temp, vdd or corner parameters for a crossing (AT="temp=105 vdd=0.665")
window-timeout: setup
	$(PYTHON) benches/window/window.py --timeout --corner $(CORNER) \
	    --rundir $(BUILD)/window-timeout/$(CORNER)$(subst =,,$(subst $(space),_,$(if $(AT),_$(AT)))) \
	    $(foreach setting,$(AT),--at $(setting))

injection: setup
	$(PYTHON) benches/injection/run.py --corner $(CORNER) --rundir $(BUILD)/injection/$(CORNER)

cosim: setup
	sh benches/cosim/cosim.sh $(BUILD)/bench/cosim $(CORNER)

behavioural: setup
	$(PYTHON) benches/behavioural/run_loop.py $(BUILD)/behavioural

# ── Bring-up software ─────────────────────────────────────────────────────

SW_CC      := gcc
SW_CFLAGS  := -std=c99 -O2 -Wall -Wextra -Werror -fPIC
SW_BUILD   := $(BUILD)/sw
SW_HEADERS := sw/txc_regs.h sw/txc_bringup.h

.PHONY: sw

sw: $(SW_BUILD)/libtxcshim.so $(SW_BUILD)/bringup.o

$(SW_BUILD)/bringup.o: sw/txc_bringup.c $(SW_HEADERS)
	@mkdir -p $(@D)
	$(SW_CC) $(SW_CFLAGS) -c $< -o $@

$(SW_BUILD)/shim.o: sw/shim.c $(SW_HEADERS)
	@mkdir -p $(@D)
	$(SW_CC) $(SW_CFLAGS) -c $< -o $@

$(SW_BUILD)/libtxcshim.so: $(SW_BUILD)/bringup.o $(SW_BUILD)/shim.o
	$(SW_CC) -shared -o $@ $^

# ── Control logic RTL ─────────────────────────────────────────────────────

IVERILOG    ?= /usr/local/bin/iverilog
RTL_SOURCES := $(sort $(wildcard ip/rtl/*.sv))

rtl:
	mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s txc_ctrl -o $(BUILD)/rtl/txc_ctrl.vvp $(RTL_SOURCES)

# ── Logic bench and model ─────────────────────────────────────────────────

MODEL_PARAMS ?= tests/cases/model/params_tt.json

# RTL in Icarus under cocotb, with the loop closed around the model
logic: setup
	$(PYTHON) benches/logic/logic.py --rundir $(BUILD)/logic

# the model's bring-up from reset, plotted from a blocks bench's table
model-plot: setup
	$(PYTHON) benches/model/bringup_plot.py $(MODEL_PARAMS) doc/plots/model_bringup.png \
	    --rundir $(BUILD)/model_plot

# ── Logic layout ──────────────────────────────────────────────────────────

.PHONY: flow flow-plot

# txc_ctrl through the stock ORFS flow on asap7 into build/flow, timed at
# the slow and fast corners (at most 2 threads)
flow: setup
	$(PYTHON) flow/flow.py

# doc/plots/flow_layout.png is generated by flow/plot_layout.py from the
# last flow run's GDS
flow-plot:
	$$PYTHON_EXE flow/plot_layout.py

# ── Sign-off ──────────────────────────────────────────────────────────────

signoff: setup
	signoff run signoff/txclock.toml

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
