# =============================================================================
# Makefile    DAYLINK tests, sign-off and design runs
# =============================================================================
PYTHON  ?= python3
CONFIG  := signoff/daylink.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt_1v20_27C
PYTHON_EXE ?= python3
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DESIGN  := $(PYTHON) -m daylink.spice

.PHONY: test unit layout layout-png extract cell-caps signoff sim lock design closed-loop latch pd-phase headroom testgate pump-dc limiter outbuf vco-tune
.PHONY: xor-compare loop-plan pin-levels ck-level area figures
.PHONY: null-drift acquisition crossed crossed-blocks crossed-macro clean

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration runs, and the first failure is reported at the end.
signoff: extract
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

lock:
	signoff lock

# one bench at one corner while designing: make sim BENCH=prbs CORNER=tt_1v20_27C
# JOBS bounds the ngspice runs of a bench with samples, on a shared machine
JOBS    ?= 2
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
# The drawn core, built from its script. Nothing under build/ is committed.
LAYOUT_SOURCES := layout/pd_core.tcl layout/devices.tcl layout/cml_latch.tcl layout/cml_xor.tcl \
                  layout/cml_mux.tcl layout/charge_pump.tcl

layout: build/layout/pd_core.gds

# Magic's extraction through signoff, reduced for simulation, and the fast
# nodes' wiring against their budgets
extract: build/extracted/pd_core.reduced.spice
	$(PYTHON) layout/node_caps.py core $<

# each block extracted alone, its pins' wiring against the in-cell budgets
CELLS := cml_latch cml_xor cml_mux charge_pump
cell-caps: build/layout/pd_core.gds
	signoff extract layout/cells.toml
	$(PYTHON) layout/node_caps.py cell $(CELLS:%=build/extracted/%.spice)

build/extracted/pd_core.reduced.spice: build/layout/pd_core.gds layout/reduce.py
	signoff extract layout/extract.toml
	$(PYTHON) layout/reduce.py build/extracted/pd_core.spice $@

# the whole macro's area, estimated at the drawn core's density
area: build/layout/pd_core.gds
	$(PYTHON_EXE) design/area_estimate.py $<

# the datasheet's plots, from the last sign-off run of the macro
figures:
	$(PYTHON) doc/figures.py

# the committed picture of the layout, made anew after a layout change
layout-png: build/layout/pd_core.gds
	$(PYTHON_EXE) layout/render.py $< doc/figures/pd_core_layout.png

build/layout/pd_core.gds: $(LAYOUT_SOURCES)
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/pd_core.tcl
	test -s $@

# -----------------------------------------------------------------------------
# Design runs
# -----------------------------------------------------------------------------
# Each target prints its figures at the three corners and records them, with
# any failure, in design/results/TARGET.txt. The runs that simulate pd_core
# whole take its extraction, and the other decks take the schematics with the
# wire estimates of design/core_wires.sp.
RECORD    = $(PYTHON) -m daylink.record

design: closed-loop latch pd-phase ck-level headroom testgate pump-dc limiter outbuf vco-tune null-drift acquisition \
        xor-compare loop-plan

closed-loop: extract
	$(RECORD) $@ -- $(PYTHON) -m daylink.closed_loop --extracted --corner {corner} --out build/design/$@.{corner}

# on the drawn core's extraction, at both temperature ends of ss and ff
latch: extract
	$(RECORD) $@ --temps -- $(DESIGN) design/latch.sp --extracted --corner {corner} {temp} --out build/design/$@.{corner}{temp_tag}

pd-phase: extract
	$(RECORD) $@ -- $(DESIGN) design/pd_phase.sp --extracted --corner {corner} --out build/design/$@.{corner}

# clock high level and swing at -40, 27 and 105 C, on the drawn core's clock pins
ck-level: extract
	$(RECORD) $@ -- $(DESIGN) design/ck_level.sp --extracted --corner {corner} --out build/design/$@.{corner}

headroom:
	$(RECORD) $@ --temps -- $(DESIGN) design/headroom_front.sp --corner {corner} {temp} --out build/design/$@.front.{corner}{temp_tag}
	$(RECORD) $@ --temps --append -- $(DESIGN) design/headroom_core.sp --corner {corner} {temp} --out build/design/$@.core.{corner}{temp_tag}
	$(RECORD) $@ --temps --append -- $(DESIGN) design/headroom_loop.sp --corner {corner} {temp} --out build/design/$@.loop.{corner}{temp_tag}

testgate:
	$(RECORD) $@ --temps -- $(DESIGN) design/testgate.sp --corner {corner} {temp} --out build/design/$@.{corner}{temp_tag}

pump-dc:
	$(RECORD) $@ --temps -- $(DESIGN) design/pump_dc.sp --corner {corner} {temp} --out build/design/$@.{corner}{temp_tag}
	$(RECORD) $@ --temps --append -- $(DESIGN) design/pump_amp.sp --corner {corner} {temp} --out build/design/pump-amp.{corner}{temp_tag}
	$(RECORD) $@ --temps --append -- $(DESIGN) design/pump_net.sp --corner {corner} {temp} --out build/design/pump-net.{corner}{temp_tag}

limiter:
	$(RECORD) $@ -- $(DESIGN) design/limiter_ac.sp --corner {corner} --out build/design/$@.ac.{corner}
	$(RECORD) $@ --append -- $(DESIGN) design/limiter_tran.sp --corner {corner} --out build/design/$@.tran.{corner}

outbuf:
	$(RECORD) $@ -- $(DESIGN) design/outbuf_tran.sp --corner {corner} --out build/design/$@.{corner}

vco-tune:
	$(RECORD) $@ --temps -- $(DESIGN) design/vco_tune.sp --corner {corner} {temp} --out build/design/$@.{corner}{temp_tag}

null-drift: extract
	$(RECORD) $@ -- $(PYTHON) -m daylink.null_drift --extracted --corner {corner} --out build/design/$@.{corner}

acquisition: extract
	$(RECORD) $@ -- $(PYTHON) -m daylink.acquisition --extracted --corner {corner} --out build/design/$@.{corner}

# D and CK levels at the core pins in the macro on the tester, which the
# core's own pd_null bench copies into its sources
pin-levels: extract
	$(RECORD) $@ -- $(PYTHON) -m daylink.pin_levels --extracted --corner {corner} --out build/design/$@.{corner}

# the XOR forms side by side, with the slow crossing added
xor-compare:
	$(RECORD) $@ --corners ss_1v14_m40C ss_1v14_105C tt_1v20_27C ff_1v26_105C -- \
	  $(DESIGN) design/xor_compare.sp --corner {corner} --out build/design/$@.{corner}

# margin from the recorded K_VCO and REF current, slopes of 1.0 and 1.31 %/ps
loop-plan:
	$(RECORD) $@ --temps -- $(PYTHON) design/loop_plan.py --corner {corner} {temp}

# -----------------------------------------------------------------------------
# Crossed corners
# -----------------------------------------------------------------------------
# Run once outside CI. Every block's shortest bench at the crossings that the
# locked corners hide, prbs at the two temperature crossings, and prbs at the
# supply ends with the trims taken at 1.20 V. Failures are recorded, not fatal.
CROSSED       := ss_1v14_105C ff_1v26_m40C ff_1v14_105C tt_1v20_27C_rc_wcs tt_1v20_27C_rc_bcs
CROSSED_DECKS := design/limiter_ac.sp design/latch.sp design/headroom_front.sp design/headroom_core.sp \
                 design/headroom_loop.sp design/testgate.sp benches/pump_compliance.sp \
                 design/outbuf_tran.sp design/vco_tune.sp benches/vco_startup.sp

# the macro runs append to the block runs' record, so they follow in turn
crossed:
	$(MAKE) crossed-blocks
	$(MAKE) crossed-macro

crossed-blocks:
	rm -f design/results/crossed.txt
	for deck in $(CROSSED_DECKS); do \
	  $(RECORD) crossed --append --corners $(CROSSED) -- \
	    $(DESIGN) $$deck --corner {corner} --out build/crossed/$$(basename $$deck .sp).{corner}; \
	done; true

crossed-macro: extract
	-$(RECORD) crossed --append --corners ss_1v14_105C ff_1v26_m40C -- \
	  $(PYTHON) -m daylink.prbs --extracted --corner {corner} --out build/crossed/prbs.{corner}
	-$(RECORD) crossed --append --corners tt_1v14_27C tt_1v26_27C -- \
	  $(PYTHON) -m daylink.prbs --extracted --corner {corner} --trim-corner tt_1v20_27C --out build/crossed/prbs.{corner}
