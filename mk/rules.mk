KLAYOUT ?= klayout
RULES_GDS ?= $(wildcard build/gds/*.gds)
RULES_DECKS := rules/lu_b.drc rules/wide_spacing.drc
RULES_REPORTS := build/rules

.PHONY: check-rules

# every deck runs on every layout, and the status is collected so that one failure hides no other
# KLayout also exits with 1 when a deck does not parse, so status 1 counts as markers only with
# the count line last.
check-rules:
	$(if $(strip $(RULES_GDS)),,$(error RULES_GDS is empty, draw the layouts first (make layouts)))
	@mkdir -p $(RULES_REPORTS)
	@status=0; summary=""; \
	for gds in $(RULES_GDS); do \
		for deck in $(RULES_DECKS); do \
			name=$$(basename $$gds .gds); check=$$(basename $$deck .drc); \
			log=$(RULES_REPORTS)/$$name.$$check.log; \
			echo "== $$check $$gds"; \
			$(KLAYOUT) -b -r $$deck -rd input=$$gds -rd report=$(RULES_REPORTS)/$$name.$$check.lyrdb >$$log; \
			code=$$?; \
			cat $$log; \
			last=$$(tail -n 1 $$log); \
			case "$$code:$$last" in \
				"0:$$check markers: 0") result=pass ;; \
				"1:$$check markers: "[1-9]*) result=markers; status=1 ;; \
				2:*) result="bad input (2)"; status=1 ;; \
				3:*) result="internal error (3)"; status=1 ;; \
				0:*|1:*) result="error ($$code without a count line)"; status=1 ;; \
				*) result="error ($$code)"; status=1 ;; \
			esac; \
			summary="$$summary$$check $$gds $$result\n"; \
		done; \
	done; \
	echo "== check-rules results"; printf '%b' "$$summary"; \
	exit $$status
