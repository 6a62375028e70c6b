# Cell layouts from the Magic generators, GDS into build/gds
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
GDS = ../build/gds
CELLS = vtref_pair vtref_res

all: $(CELLS:%=$(GDS)/%.gds)

# each generator writes $(GDS)/CELL.gds and exits; a missing file afterwards is a failure
$(GDS)/%.gds: %.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p $(GDS)
	rm -f $@
	$(MAGIC) $< < /dev/null > $(GDS)/$*.magic.log 2>&1 || { tail -n 30 $(GDS)/$*.magic.log; exit 1; }
	@test -s $@ || { tail -n 30 $(GDS)/$*.magic.log; echo "$@ was not written"; exit 1; }

clean:
	rm -f $(CELLS:%=$(GDS)/%.gds)

.PHONY: all clean
