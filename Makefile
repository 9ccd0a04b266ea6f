PYTHON ?= python3
CORNER ?= tt

.PHONY: install test loop loop-full ring pump signoff clean

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

test: install
	$(PYTHON) -m pytest -q

loop: install
	BAIZE_CORNER=$(CORNER) $(PYTHON) -m baize.loop

ring pump:
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

signoff:
	signoff run signoff/pll.toml

clean:
	rm -rf build

loop-full: install
	BAIZE_CORNER=$(CORNER) $(PYTHON) -m baize.loop --full
