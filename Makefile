# MASH 1-1 modulator: tests, the typical-corner spectrum, and sign-off

CONFIG := signoff/mash.toml

.PHONY: test spectrum spectrum-transistors records power-up signoff layout layout-ota1 layout-caparray clean

# measurement code and its cases
test:
	tclsh tests/all.tcl

# the model at the typical corner, its block runs included: SNDR of a
# -6 dBFS sine in both modes and the spectra
MODEL_RUN := build/signoff/mash.sim.model/spec/model/tt
spectrum: layout
	signoff sim $(CONFIG) model --corner tt
	@echo "spectra in $(MODEL_RUN)/spectrum_fast.txt and spectrum_economy.txt"

# the whole circuit at the typical corner, -6 dBFS sine, SNDR from 512 cycles
spectrum-transistors: layout
	signoff sim $(CONFIG) sine --corner tt

# the model's long records at the typical corner, once and outside CI; the
# DC sweep runs with the mismatch of eight samples. Tables land in
# build/signoff/records.sim.*/spec/*/tt*/.
records: layout
	signoff sim model/records.toml amplitude --corner tt
	signoff sim model/records.toml overload --corner tt
	signoff sim model/records.toml economy --corner tt
	signoff sim model/records.toml dcsweep --corner tt --samples 8

# the whole circuit from a dead supply at ss_cold, both modes side by side,
# once and outside CI: cycles until the common modes and the codes recover.
# Figures land in build/signoff/power_up.sim.power_up/spec/.
power-up: layout
	signoff sim bench/power_up.toml power_up --corner ss_cold --at eco=0,1

signoff:
	signoff run $(CONFIG)

# the drawn core
layout: layout-ota1 layout-caparray

# the drawn first OTA; an old GDS is removed first, so a failed script
# leaves none behind
layout-ota1:
	mkdir -p build/layout
	rm -f build/layout/ota1.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ota1.tcl < /dev/null > build/ota1.magic.log 2>&1 || (tail -20 build/ota1.magic.log; false)
	test -s build/layout/ota1.gds

# the drawn capacitor array; an old GDS is removed first, so a failed script
# leaves none behind
layout-caparray:
	mkdir -p build/layout
	rm -f build/layout/caparray.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/caparray.tcl < /dev/null > build/caparray.magic.log 2>&1 || (tail -20 build/caparray.magic.log; false)
	test -s build/layout/caparray.gds

# each block's shortest bench at the crossed corners, once and outside CI;
# the tables land in build/signoff/crossed.sim.*/spec/table.md
CROSSED := ota1_ac ota2_ac vcmi_ac bias_start switch_ron capratio ota1_settle
crossed:
	for bench in $(CROSSED); do signoff sim crossed/crossed.toml $$bench || exit 1; done

clean:
	rm -rf build
