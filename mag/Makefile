# Cell layouts from the Magic generators, GDS into build/gds
GDS = ../build/gds
CELLS = vtref_pair vtref_res
PYTHON_EXE ?= python3

all: $(CELLS:%=$(GDS)/%.gds)

$(GDS)/%.gds: %.tcl magic_build.sh
	sh magic_build.sh $< $@

# centroids of R1 and the R2 sections, read back from the built GDS
centroids: $(GDS)/vtref_res.gds
	$(PYTHON_EXE) res_centroids.py $<

clean:
	rm -f $(CELLS:%=$(GDS)/%.gds) $(CELLS:%=$(GDS)/%.magic.log) $(CELLS:%=$(GDS)/%.magic.err)

.PHONY: all centroids clean
