# STATISTICAL EYE
# Characterises the corner, trains one lane without mismatch on the model, and writes the statistical eye
# at the worst own-to-far phase to build/eye/contour_CORNER.png and build/eye/bathtub_CORNER.png. The
# arguments and the steps it needs are checked before anything is built or written.
EYE_CORNERS = $(shell $(PYTHON) -c 'import tomllib; print(" ".join(c["name"] for c in tomllib.load(open("signoff/dael.limits.toml", "rb"))["corner"]))')

.PHONY: eye
eye:
	@case " $(EYE_CORNERS) " in *" $(CORNER) "*) ;; *) echo "make eye: no corner '$(CORNER)'; the corners are $(EYE_CORNERS)" >&2; exit 2;; esac
	@test -n "$$PDK_ROOT" || { echo "make eye: PDK_ROOT is not set, and the characterisation needs the kit" >&2; exit 2; }
	@for step in characterise train; do \
	  test -f dael/$$step.py || { echo "make eye: dael/$$step.py is not in this tree yet, so there are no trained codes to draw an eye with" >&2; exit 2; }; \
	done
	@$(MAKE) --no-print-directory netlists channel packages
	$(PYTHON) -m dael.stateye --corner $(CORNER) --out build/eye
