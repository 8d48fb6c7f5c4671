PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MIXER := jarsize::mixer gilbert -rf 900e6 -lo 880e6 -vdd 1.8 -gain 8 -iip3 2
TCLLIB := lappend auto_path [file normalize jarsize]; package require jarsize
SOURCES := $(wildcard jarsize/*.tcl)

.PHONY: all views emit gds check test signoff crossings clean

all: views gds check

# views rebuilt in build/, held to the committed ones by signoff's [[rebuilt]]
views: build/design/gilbert_mixer/gilbert_mixer.spice

build/design/gilbert_mixer/gilbert_mixer.spice: $(SOURCES)
	echo '$(TCLLIB); $(MIXER) -out build/design/gilbert_mixer' | tclsh

# rewrite the committed views after a change to the tool
emit:
	echo '$(TCLLIB); $(MIXER) -out design/gilbert_mixer' | tclsh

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

test: all
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/mixer.toml

crossings:
	tclsh benches/crossings.tcl

clean:
	rm -rf build
