CONFIG := signoff/navbuf.toml
CORNER := tt
BENCHES := wake loop offset off supply

.PHONY: check test signoff pending $(BENCHES)

check: test signoff pending

test:
	python3 -m pytest tests -q

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)
