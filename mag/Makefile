# Cell layouts from the Magic generators, GDS into build/gds
GDS = ../build/gds
CELLS = vtref_pair vtref_res vtref_mirror vtref_nmos vtref_rn vtref_startup vtref_mux
SIZES_TCL ?= ../build/gurvtr/sizes.tcl
PYTHON_EXE ?= python3

all: $(CELLS:%=$(GDS)/%.gds)

$(GDS)/%.gds: %.tcl magic_build.sh $(SIZES_TCL)
	VTREF_SIZES=$(SIZES_TCL) sh magic_build.sh $< $@

# the resistor array and the mux share the tap order
$(GDS)/vtref_res.gds $(GDS)/vtref_mux.gds: vtref_taps.tcl

$(SIZES_TCL):
	@echo "$@ is missing; gurvtr netlist writes it" >&2
	@exit 1

# centroids read back from the built GDS: the pair, the mirror, and R1 against the section up to the nominal code
centroids: $(GDS)/vtref_pair.gds $(GDS)/vtref_res.gds $(GDS)/vtref_mirror.gds $(SIZES_TCL)
	$(PYTHON_EXE) pair_centroids.py $(GDS)/vtref_pair.gds
	$(PYTHON_EXE) mirror_centroids.py $(GDS)/vtref_mirror.gds
	$(PYTHON_EXE) res_centroids.py $(GDS)/vtref_res.gds \
		--nominal "$$(awk '$$1 == "set" && $$2 == "nominal_code" { print $$3 }' $(SIZES_TCL))"

clean:
	rm -f $(CELLS:%=$(GDS)/%.gds) $(CELLS:%=$(GDS)/%.magic.log) $(CELLS:%=$(GDS)/%.magic.err)

.PHONY: all centroids clean
