# =============================================================================
# Makefile    DAYLINK tests, sign-off and design runs
# =============================================================================
PYTHON  ?= python3
CONFIG  := signoff/daylink.toml
CORNER  ?= tt_1v20_27C
DESIGN  := $(PYTHON) -m daylink.spice

.PHONY: test unit signoff sim lock design closed-loop latch headroom testgate tuning-crossed clean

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
