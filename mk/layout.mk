# HPF layout

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KIT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
PYTHON_EXE ?= python3

.PHONY: gds drc extract layout_image lvs_cells

# draw the HPF in Magic
build/gds/hpf.gds: layout/hpf.tcl
	@mkdir -p $(@D)
	nice -n 19 magic -dnull -noconsole -rcfile $(MAGICRC) layout/hpf.tcl </dev/null

gds: build/gds/hpf.gds

# check the HPF with the kit's deck on one thread
# Density is a whole-chip rule met after fill, so the block is checked without it.
drc: build/gds/hpf.gds
	rm -rf build/drc/hpf
	nice -n 19 $(PYTHON_EXE) $(KIT_DRC) --path=$< --topcell=hpf --mp=1 --density_thr=1 --no_density \
		--run_dir=build/drc/hpf

# extract the HPF's capacitance with Magic
build/extracted/hpf.spice: build/gds/hpf.gds layout/hpf_extract.tcl
	@mkdir -p $(@D)
	cd $(@D) && nice -n 19 magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/hpf_extract.tcl </dev/null

# merge the fingers into one device each for simulation
build/extracted/hpf_merged.spice: build/extracted/hpf.spice scripts/merge_fingers.py
	python3 scripts/merge_fingers.py $< $@

extract: build/extracted/hpf_merged.spice

# draw the HPF for the documents
doc/hpf_layout.png: build/gds/hpf.gds scripts/plot_layout.py
	nice -n 19 $(PYTHON_EXE) scripts/plot_layout.py $< $@

layout_image: doc/hpf_layout.png


# copy the HPF OTA without its wire estimates for LVS
# The OTA-alone AC benches keep the estimates: without a capacitance on the floating refresh plates,
# their AC solution loses the input pair's gate capacitance (doc/failures.rst).
build/lvs/ota_hpf.spice: cells/ota_hpf.spice
	@mkdir -p $(@D)
	grep -v '^Cwire_' $< > $@

lvs_cells: build/lvs/ota_hpf.spice
