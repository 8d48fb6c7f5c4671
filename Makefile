PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MIXER := jarsize::mixer gilbert -rf 900e6 -lo 880e6 -vdd 1.8 -gain 8 -iip3 2
TCLLIB := lappend auto_path [file normalize jarsize]; package require jarsize
SOURCES := $(wildcard jarsize/*.tcl)

# A piped tclsh exits 0 after an error, so each script exits 1 itself.
TCLRUN = echo 'if {[catch {$(TCLLIB); $(1)} message]} {puts stderr $$::errorInfo; exit 1}' | tclsh

# The sizing reads nfet_01v8 at L 0.15 (RF pair, quad, replica) and 1
# (reference), and pfet_01v8 at L 1 and W 8 (mirrors). The quad's source
# reaches 0.7 V at an LO peak, hence VSB up to 0.9 V.
GMID_CORNERS := -corners {tt ss ff} -vsb {0 0.3 0.6 0.9} -out build/gmid $(if $(GMID_JOBS),-jobs $(GMID_JOBS))
GMID_TABLES := jarsize::gmid build -device nfet_01v8 -L {0.15 1} $(GMID_CORNERS); \
    jarsize::gmid build -device pfet_01v8 -L {0.5 1} -width 8 $(GMID_CORNERS)

.PHONY: all views emit gds check gmid test signoff crossings clean

all: gmid views gds check

# views rebuilt in build/, held to the committed ones by signoff's [[rebuilt]]
views: build/design/gilbert_mixer/gilbert_mixer.spice

build/design/gilbert_mixer/gilbert_mixer.spice: $(SOURCES) build/gmid/tables.list
	$(call TCLRUN,$(MIXER) -out build/design/gilbert_mixer)

# rewrite the committed views after a change to the tool
# It reads the tables that `make gmid` left in build/gmid.
emit:
	$(call TCLRUN,$(MIXER) -out design/gilbert_mixer)

gds: build/gds/gilbert_mixer.gds

build/gds/gilbert_mixer.gds: design/gilbert_mixer/gilbert_mixer_layout.tcl
	rm -rf build/mag && mkdir -p build/mag build/gds
	cd build/mag && printf '%s\n' \
	    'source ../../design/gilbert_mixer/gilbert_mixer_layout.tcl' \
	    'gds write ../gds/gilbert_mixer.gds' \
	    'quit -noprompt' | magic -dnull -noconsole -rcfile $(MAGICRC) > ../gds/magic.log 2>&1
	test -s $@ || { tail -20 build/gds/magic.log; exit 1; }

check: build/gds/gilbert_mixer.gds
	$(PYTHON_EXE) jarsize/layout_check.py $< --top gilbert_mixer

# gm/ID tables for the sizing; GMID_JOBS caps the ngspice runs at once
gmid: build/gmid/tables.list

build/gmid/tables.list: jarsize/gmid.tcl
	$(call TCLRUN,$(GMID_TABLES))
	ls build/gmid/*.tsv > $@

test: all
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/mixer.toml

crossings:
	tclsh benches/crossings.tcl

clean:
	rm -rf build
