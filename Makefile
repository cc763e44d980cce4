# MASH 1-1 modulator: tests, the typical-corner spectrum, and sign-off

CONFIG := signoff/mash.toml

.PHONY: test spectrum signoff clean

# measurement code and its cases
test:
	tclsh tests/all.tcl

# the whole circuit at the typical corner, -6 dBFS sine, SNDR from 512 cycles
spectrum:
	signoff sim $(CONFIG) sine --corner tt

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
