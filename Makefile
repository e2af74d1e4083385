# lskrect: regulating LSK rectifier, SKY130
SIGNOFF ?= signoff
CONFIG := signoff/lskrect.toml

.PHONY: all regulate test short-tests signoff drive drive-check trim-test review clean

all: regulate

# MAIN JOB
regulate:
	$(SIGNOFF) sim $(CONFIG) regulate --corner tt

# CI
test: short-tests signoff

short-tests:
	tclsh tests/run.tcl

signoff:
	$(SIGNOFF) run $(CONFIG)

# GENERATED DRIVE
drive:
	tclsh bench/drive.tcl

drive-check:
	tclsh bench/drive.tcl --check 2.85

clean:
	rm -rf build
