# SLICER TRIM SWEEP
# Both slicers of the offset bench's seeds cedar, kauri, maple, nutmeg and oak at ss and hazel at ff, at
# every signed trim code, read where the decision has settled, then hazel again with q started low. The
# corner's characterisation is made first where build/model/CORNER has none. Thresholds land in
# build/trims/trims.json and build/trims/start_low/trims.json, the table on the console and the plot in
# build/trims/slicer_trim_sweep.png.
TRIM_CORNERS := ss ff

.PHONY: trims
trims: netlists channel $(PACKAGES)
	@for corner in $(TRIM_CORNERS); do \
	  test -s build/model/$$corner/params.json || { mkdir -p build/model/$$corner && \
	    $(PYTHON) -m dael.characterise --corner $$corner --json build/model/$$corner/params.json.part && \
	    mv build/model/$$corner/params.json.part build/model/$$corner/params.json; } || exit 1; \
	done
	$(PYTHON) -m dael.trim_sweep --out build/trims --corners ss,ff
	$(PYTHON) -m dael.trim_sweep --out build/trims/start_low --corners ff --start low
	$(PYTHON) -m dael.trim_sweep --report --out build/trims,build/trims/start_low --plot build/trims/slicer_trim_sweep.png
