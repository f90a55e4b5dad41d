PDK = ihp-sg13g2
export PDK

DECKS = case1_ballast case2_captyp_hbttyp case2_capwcs_hbtbcs case2_capbcs_hbtwcs case6_strap
LOGS = $(DECKS:%=run/%.log)

all: $(LOGS)
	@for log in $(LOGS); do echo "$$log"; grep '^result' $$log; done

# ngspice reads .spiceinit from the folder it runs in, so the kit's copy goes into run/
run/%.log: %.cir | run
	cd run && ngspice -b ../$< > ../$@ 2>&1

$(filter run/case2_%,$(LOGS)): case2_stack.inc

run:
	mkdir -p run
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit run/

clean:
	rm -rf run

.PHONY: all clean
