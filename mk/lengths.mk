# PACKAGE LENGTHS
# The model bench over package lengths of 16 to 24 mm, the loss scaled with length. Each corner is
# characterised once, at the package's own length (again when the characterisation or a cell changes).
# Then one lane is trained and its statistical eye swept over the own-to-far phase at every length
# (python3 -m dael.lengths). The table lands in build/lengths/table.md and the margin plot in
# doc/plots/lengths_margin.png. A length that does not reach READY, or an eye under 40 mV at ss, fails
# the target after both are written.
LENGTH_CORNERS := tt ss ff

.PHONY: lengths
lengths: netlists channel packages
	$(MAKE) --no-print-directory $(LENGTH_CORNERS:%=build/lengths/%.json)
	$(PYTHON) -m dael.lengths report $(LENGTH_CORNERS:%=build/lengths/%.json) --table build/lengths/table.md \
	  --plot doc/plots/lengths_margin.png --title "make lengths at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')"

build/lengths/%/params.json: dael/characterise.py $(NETLISTS) build/channel/package.spice
	$(PYTHON) -m dael.characterise --corner $* --out build/lengths/$*

build/lengths/%.json: build/lengths/%/params.json FORCE
	$(PYTHON) -m dael.lengths sweep --corner $* --params $< --json $@.part
	mv $@.part $@

.PRECIOUS: build/lengths/%/params.json
