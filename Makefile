TCLSH ?= tclsh

# an IIN given on the command line is checked even when it is empty
ifeq ($(origin IIN),command line)
TYP_ARGS = --iin '$(IIN)'
endif

# so are CORNER and NOISE for make model
ifeq ($(origin CORNER),command line)
MODEL_ARGS += --corner '$(CORNER)'
endif
ifeq ($(origin NOISE),command line)
MODEL_ARGS += --noise '$(NOISE)'
endif

.PHONY: all rtl typ corners crossings noise test layout layout-build model logic datasheet clean

all: rtl

rtl: build/rtl/haicur_cosim.vvp

build/rtl/haicur_cosim.vvp: rtl/haicur_seq.sv rtl/haicur_cosim.sv scripts/rtl.tcl
	$(TCLSH) scripts/rtl.tcl

typ:
	$(TCLSH) scripts/typ.tcl --check $(TYP_ARGS)
	$(MAKE) --no-print-directory rtl layout-build
	$(TCLSH) scripts/typ.tcl $(TYP_ARGS)

corners: rtl layout-build
	$(TCLSH) scripts/corners.tcl

crossings:
	$(TCLSH) scripts/crossings.tcl --check '$(CORNERS)'
	$(MAKE) --no-print-directory rtl layout-build
	$(TCLSH) scripts/crossings.tcl '$(CORNERS)'

noise: layout-build
	$(TCLSH) scripts/noise.tcl

test: rtl layout-build
	$(TCLSH) scripts/test.tcl

layout-build:
	$(TCLSH) scripts/layout.tcl --build-only

layout:
	$(TCLSH) scripts/layout.tcl

model:
	$(TCLSH) scripts/model.tcl --check $(MODEL_ARGS)
	$(MAKE) --no-print-directory rtl layout-build
	$(TCLSH) scripts/model.tcl $(MODEL_ARGS)

logic:
	$(TCLSH) scripts/logic.tcl

datasheet:
	$(TCLSH) scripts/datasheet.tcl $(if $(FROM),--from '$(FROM)')

clean:
	rm -rf build
