CONFIG := signoff/navbuf.toml
CORNER := tt
BENCHES := wake loop offset off supply

.PHONY: check test signoff core pending crossings layout rules layout-png $(BENCHES)

check: test rules core signoff pending

test:
	python3 -m pytest tests -q

signoff: layout
	signoff run $(CONFIG)

# drc, lvs and extraction of the drawn cell, with its one row
core: layout
	signoff run signoff/navbuf_core.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# crossings of the specification's ranges, outside CI; the log is kept in build/crossings.log
CROSSINGS := fs_cold ff_wcs fs_low_hot_bcs
crossings:
	@mkdir -p build
	@rm -f build/crossings.log
	@for corner in $(CROSSINGS); do for bench in loop wake off; do \
	  echo "== $$bench at $$corner" | tee -a build/crossings.log; \
	  signoff sim sweeps/crossings.toml $$bench --corner $$corner 2>&1 | tee -a build/crossings.log | grep -E '^row|rror'; \
	done; done

# drawn cell, written to build/layout/navbuf.gds
layout:
	mkdir -p build/layout
	rm -f build/layout/navbuf.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/navbuf.tcl </dev/null >build/layout/magic.log
	$${PYTHON_EXE:-python3} layout/extblock.py build/layout/navbuf.gds

# own check of LU.b and the wide-metal spacing rules on the drawn cell
rules: layout
	python3 layout/rules.py build/layout/navbuf.gds navbuf

# picture of the drawn cell for the datasheet
layout-png: layout
	python3 layout/picture.py build/layout/navbuf.gds doc/layout.png
