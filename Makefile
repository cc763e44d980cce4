# MASH 1-1 modulator: tests, the typical-corner spectrum, and sign-off

CONFIG := signoff/mash.toml

.PHONY: test spectrum signoff layout-ota1 clean

# measurement code and its cases
test:
	tclsh tests/all.tcl

# the whole circuit at the typical corner, -6 dBFS sine, SNDR from 512 cycles
spectrum:
	signoff sim $(CONFIG) sine --corner tt

signoff:
	signoff run $(CONFIG)

# drawn first OTA, build/layout/ota1.gds
layout-ota1:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ota1.tcl

clean:
	rm -rf build
