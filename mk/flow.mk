# STANDARD-CELL FLOW
# d2d through the stock ORFS asap7 flow from scratch (the bench 'flow'), then the picture of its routed
# layout in doc/plots. 'make constraints' stops after the floorplan (the bench 'constraints'). Both take
# FLOW_CORES threads when it is given, else one a core up to four.
FLOW_GDS := build/flow/results/asap7/d2d/base/6_final.gds

.PHONY: flow flow-png constraints

flow: $(PACKAGES)
	$(PYTHON) -m dael.flow_bench --out build/flow
	$(MAKE) flow-png

flow-png:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name the Python that has the klayout module"; exit 1; }
	$(PYTHON_EXE) flow/layout_png.py $(FLOW_GDS) doc/plots/flow_layout.png

constraints: $(PACKAGES)
	$(PYTHON) -m dael.constraints_bench --out build/constraints
