# =============================================================================
# wake.mk: wake bench across the clock phase at slow devices, 85 C
# =============================================================================

WAKE_SWEEP       := build/wake_sweep
WAKE_SWEEP_LEADS := $(shell python3 -c "import sys; sys.path.insert(0, 'benches'); import sequence; \
  t = sequence.WAKE_TO_ACCESS_NS; print(*sorted({*range(1, 11), t, t + 0.25}))")

.PHONY: wake-sweep

# Both wakes of macro_wake rise the lead ahead of an edge. Run with -j4.
wake-sweep: $(WAKE_SWEEP_LEADS:%=$(WAKE_SWEEP)/lead_%.log)
	@printf '%-8s %-12s %-10s %-8s %s\n' lead first_access release_ns wake_ns errors > $(WAKE_SWEEP)/table.txt
	@for lead in $(WAKE_SWEEP_LEADS); do \
	  log=$(WAKE_SWEEP)/lead_$$lead.log; \
	  first=$$(python3 -c "import sys; sys.path.insert(0, 'benches'); import sequence; \
	    t = sequence.WAKE_TO_ACCESS_NS; print($$lead if $$lead >= t else $$lead + sequence.PERIOD_NS)"); \
	  figure() { sed -n "s/.*[ ,]$$1=\([-0-9.e+]*\).*/\1/p" $$log | tail -1; }; \
	  printf '%-8s %-12s %-10s %-8s %s\n' $$lead $$first "$$(figure release_ns)" "$$(figure wake_ns)" "$$(figure errors)"; \
	done >> $(WAKE_SWEEP)/table.txt
	@cat $(WAKE_SWEEP)/table.txt

$(WAKE_SWEEP)/lead_%.log:
	@mkdir -p $(@D)
	SRAM_WAKE_LEAD_NS=$* signoff sim signoff/sram16x16.toml macro_wake --corner ss_cold --at temp=85 \
	  --out $(WAKE_SWEEP)/lead_$* > $@.part 2>&1; mv $@.part $@
