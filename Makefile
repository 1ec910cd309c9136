# ragtimecap
SIGNOFF ?= signoff
CONFIG := signoff/ragtimecap.toml
BENCH ?= ctc
CORNER ?= tt
PYTHON ?= python3

.PHONY: all check test signoff pending bench run-tt trim-transistors converge loop lock clean

all: check

# unit tests of the project's own measurements
test:
	$(PYTHON) -m pytest -q tests

# whole sign-off, then the open items; only SIGNOFF PASS is signed off
signoff:
	@mkdir -p build
	-$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff.log

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "check: sign-off verdict is neither PASS nor OPEN"; exit 1; }

# one bench at one corner while designing
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# whole circuit at typical, codes printed per capacitance
run-tt:
	$(PYTHON) benches/function.py

# two-point trim on transistors at typical
trim-transistors:
	$(PYTHON) benches/trim.py

# second-order loop fit over 20 cycles at 4.5 pF, typical, outside CI
loop:
	$(PYTHON) benches/loop.py

# bench settings against a 0.1 ns reference at typical, outside CI
converge:
	$(PYTHON) benches/converge.py

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
