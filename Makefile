# =============================================================================
# Makefile    DAYLINK tests, sign-off and design runs
# =============================================================================
PYTHON  ?= python3
CONFIG  := signoff/daylink.toml
CORNER  ?= tt_1v20_27C
DESIGN  := $(PYTHON) -m daylink.spice

.PHONY: test unit signoff sim lock design closed-loop latch headroom testgate pump-dc limiter outbuf vco-tune clean

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

lock:
	signoff lock

# one bench at one corner while designing: make sim BENCH=prbs CORNER=tt_1v20_27C
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Design runs
# -----------------------------------------------------------------------------
# Each target prints its figures at the three corners and records them, with
# any failure, in design/results/TARGET.txt.
RECORD    = $(PYTHON) -m daylink.record

design: closed-loop latch headroom testgate pump-dc limiter outbuf vco-tune

closed-loop:
	$(RECORD) $@ -- $(PYTHON) -m daylink.closed_loop --corner {corner} --out build/design/$@.{corner}

latch:
	$(RECORD) $@ -- $(DESIGN) design/latch.sp --corner {corner} --out build/design/$@.{corner}

headroom:
	$(RECORD) $@ --temps -- $(DESIGN) design/headroom_front.sp --corner {corner} {temp} --out build/design/$@.front.{corner}{temp_tag}
	$(RECORD) $@ --temps --append -- $(DESIGN) design/headroom_core.sp --corner {corner} {temp} --out build/design/$@.core.{corner}{temp_tag}
	$(RECORD) $@ --temps --append -- $(DESIGN) design/headroom_loop.sp --corner {corner} {temp} --out build/design/$@.loop.{corner}{temp_tag}

testgate:
	$(RECORD) $@ --temps -- $(DESIGN) design/testgate.sp --corner {corner} {temp} --out build/design/$@.{corner}{temp_tag}

pump-dc:
	$(RECORD) $@ --temps -- $(DESIGN) design/pump_dc.sp --corner {corner} {temp} --out build/design/$@.{corner}{temp_tag}

limiter:
	$(RECORD) $@ -- $(DESIGN) design/limiter_ac.sp --corner {corner} --out build/design/$@.ac.{corner}
	$(RECORD) $@ --append -- $(DESIGN) design/limiter_tran.sp --corner {corner} --out build/design/$@.tran.{corner}

outbuf:
	$(RECORD) $@ -- $(DESIGN) design/outbuf_tran.sp --corner {corner} --out build/design/$@.{corner}

vco-tune:
	$(RECORD) $@ --temps -- $(DESIGN) design/vco_tune.sp --corner {corner} {temp} --out build/design/$@.{corner}{temp_tag}
