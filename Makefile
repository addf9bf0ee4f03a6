# ourquad make targets

PYTHON ?= python3
CORNER ?= tt
WORKERS ?= 2
CONFIG = signoff/ourquad.toml

.PHONY: all build loop loop-two-run ring model logic reset test kat signoff pending ring-start lock-transient clean actuator actuator-crossings

all: build

# Check the netlists and scripts parse
build:
	$(PYTHON) -m py_compile ourquad/*.py benches/*.py tools/rundeck
	signoff validate $(CONFIG)

# Run one bench at one corner and print its figures
loop: build
	$(PYTHON) benches/loop.py --corner $(CORNER) --workers $(WORKERS)

# Run the loop bench's two-run form at a corner where the closed run would fit too
loop-two-run: build
	$(PYTHON) benches/loop.py --corner $(CORNER) --workers $(WORKERS) --form two-run

ring: build
	$(PYTHON) benches/ring.py --corner $(CORNER)

# Run every latched and common-mode start case through ring_rst
ring-start: build
	$(PYTHON) benches/ring_start.py --corner $(CORNER) --workers $(WORKERS)

# Run the actuator's block run, the skew and qdelay cells' curve against vq with the detector and pump
actuator: build
	$(PYTHON) benches/actuator.py --corner $(CORNER) --workers $(WORKERS)

# Run the actuator's block run at each crossing of signoff/ourquad.crossings.toml, without the mismatch seeds
actuator-crossings: build
	for crossing in ss_cold ff_hot ss_passive_low ff_passive_high; do \
		$(PYTHON) benches/actuator.py --corner $$crossing --workers $(WORKERS) --no-seeds || exit 1; done

model: build
	$(PYTHON) benches/model.py --corner $(CORNER)

# Run the loop bench at tt afresh and draw its lock transient (I-to-Q spacing and vq) into doc/
build/venv-doc/bin/python: requirements-doc.txt
	$(PYTHON) -m venv build/venv-doc
	build/venv-doc/bin/python -m pip install --disable-pip-version-check -q -r requirements-doc.txt

lock-transient: build build/venv-doc/bin/python
	$(PYTHON) benches/loop.py --corner tt --workers $(WORKERS) --form closed
	build/venv-doc/bin/python benches/lock_plot.py build/design/loop-tt/closed_loop doc/lock_transient.png \
		--title "Lock transient, design run of the loop bench at tt (schematic)"

# Run the logic bench around the model, and the reset test, in Icarus
logic: build
	$(PYTHON) benches/logic.py

reset: build
	$(PYTHON) benches/reset.py

# Run the known-answer tests, then every sign-off check
test: kat build
	signoff run $(CONFIG); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

kat:
	$(PYTHON) -m unittest discover -s tests -v

signoff: build
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
