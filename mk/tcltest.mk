TCLSH ?= tclsh
TCL_TESTS := $(sort $(wildcard tests/*.test))

.PHONY: tcltest

# Every file runs even after a failure, so one report shows all of them.
tcltest:
	@test -n "$(TCL_TESTS)" || { echo "tcltest: no tests/*.test found" >&2; exit 1; }
	@status=0; \
	for test_file in $(TCL_TESTS); do \
	  $(TCLSH) $$test_file || { echo "tcltest: $$test_file failed" >&2; status=1; }; \
	done; \
	exit $$status
