PYTHON ?= python3
CORNER ?= tt_1p20V_27C
VIN ?= 0.1
CONFIG ?= signoff/banos.toml
CONFIGS = signoff/banos.toml signoff/comparator.toml

.PHONY: all rtl layout extracted rules convert pytest signoff check clean crossings offset-seed \
	model linearity sar reset flow plots datasheet

# the kit's pcell library writes its preprocessed modules under fixed names in the temporary folder and
# deletes them after use, so each copy of the project keeps its own to let parallel builds run
KLAYOUT_TMP = $(CURDIR)/build/tmp
KLAYOUT = TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout

all: rtl layout

rtl: build/rtl/sar_ctrl.spice build/rtl/sar_cosim.vvp

build/rtl/sar_ctrl.spice: rtl/sar_ctrl.sv rtl/synth.tcl rtl/spice_netlist.py
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl

# sar_ctrl for d_cosim in the adc_cosim bench; iverilog's notes on the cell models' ifnone paths go to the log
CELL_MODELS = $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/,sg13g2_stdcell.v sg13g2_udp.v)

build/rtl/sar_cosim.vvp: tb/sar_cosim.sv rtl/sar_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -s sar_cosim -o $@ tb/sar_cosim.sv rtl/sar_ctrl.sv $(CELL_MODELS) > build/rtl/sar_cosim.log 2>&1 \
	  || { cat build/rtl/sar_cosim.log; rm -f $@; exit 1; }

layout: build/layout/comparator.gds

build/layout/comparator.gds build/layout/latch.gds: layout/comparator.py layout/latch.py
	mkdir -p build/layout $(KLAYOUT_TMP)
	$(KLAYOUT) -zz -r layout/comparator.py

# the comparator's extraction with its parallel fingers merged, which the converter's benches simulate
extracted: build/extracted/comparator.merged.spice

build/extracted/comparator.merged.spice: build/layout/comparator.gds layout/merge_fingers.py
	signoff extract signoff/comparator.toml comparator
	$(PYTHON) layout/merge_fingers.py build/extracted/comparator.spice $@

convert: rtl extracted
	signoff sim $(CONFIG) adc --corner $(CORNER) --at vin=$(VIN)

# each block's shortest bench at the crossings of the ranges, once outside ci; one bench a job, since
# runs of one bench share a folder
CROSSINGS = ss_1p08V_m20C ff_1p08V_85C ss_1p08V_m20C_bcs ff_1p32V_85C_wcs
CROSSING_BENCHES = latch startup offset cmfb noise adc

crossings: $(addprefix build/crossings/,$(addsuffix .txt,$(CROSSING_BENCHES)))
	cat $^ | grep '^row ' > build/crossings/summary.txt; cat build/crossings/summary.txt

build/crossings/%.txt: rtl layout extracted
	mkdir -p build/crossings
	rm -f $@.part
	for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $* --corner $$corner --samples 0 $(if $(filter adc,$*),--at vin=0.2587) >> $@.part 2>&1 \
	    || echo "row $*: run failed at $$corner" >> $@.part; \
	done
	mv $@.part $@

# the offset rows again with 60 samples of another draw, once outside ci
SEED ?= 7

offset-seed: rtl layout extracted
	mkdir -p build/offset-seed/$(SEED)
	signoff sim $(CONFIG) offset --samples 60 --seed $(SEED) -j $(JOBS) --out build/offset-seed/$(SEED)/signoff \
	  > build/offset-seed/$(SEED)/run.txt 2>&1 || echo "offset-seed: the run failed" >> build/offset-seed/$(SEED)/run.txt
	grep '^row ' build/offset-seed/$(SEED)/run.txt

pytest:
	$(PYTHON) -m pytest -q tests

# the model and logic benches one at a time, while designing
model: rtl layout extracted
	signoff sim $(CONFIG) model --corner $(CORNER)

linearity: layout extracted
	signoff sim $(CONFIG) linearity --corner tt_1p20V_27C --samples 10

sar reset:
	$(PYTHON) tb/run.py $@

flow:
	$(PYTHON) flow/flow.py

# the datasheet and its plots from a finished sign-off run of banos.toml
RUN ?= signoff run signoff/banos.toml
SPEC ?= build/signoff/banos/spec

plots:
	$(PYTHON) doc/plots.py $(SPEC)

datasheet:
	$(PYTHON) doc/datasheet.py $(SPEC) --run "$(RUN)"

# the kit's lu.b and wide-metal spacing, measured again by the project's own script
rules: layout
	$(PYTHON) layout/rules.py build/layout/latch.gds --top latch
	$(PYTHON) layout/rules.py build/layout/comparator.gds --top comparator

# every configuration runs even when one fails, so that each verdict is printed
signoff: rtl layout extracted
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: pytest rules signoff

clean:
	rm -rf build

# long sweeps, recorded under build/ whether they pass or fail
JOBS ?= 3
MIDSCALE_VIN = -0.0022,-0.0015,-0.0009,-0.00058,-0.0002,0.0003,0.0011,0.0021
LOCKED_VIN = -0.5213,-0.2602,0.0011,0.2587,0.5228
# 0.25 and 0.5 lsb either side of the code edges at +-256, +-128 and +-384 lsb, the first three overloads
RESIDUE_VIN = -0.450586,-0.450293,-0.449707,-0.449414,-0.300586,-0.300293,-0.299707,-0.299414,-0.150586,-0.150293,-0.149707,-0.149414,0.149414,0.149707,0.150293,0.150586,0.299414,0.299707,0.300293,0.300586,0.449414,0.449707,0.450293,0.450586

.PHONY: midscale adc-vcm fullscale-step residues

midscale: rtl layout extracted
	mkdir -p build/midscale
	signoff sim $(CONFIG) adc --corner tt_1p20V_27C --at vin=$(MIDSCALE_VIN) -j $(JOBS) --out build/midscale/runs > build/midscale/sim.txt 2>&1; \
	status=$$?; $(PYTHON) -m measure.frame --collect build/midscale/runs > build/midscale.txt; cat build/midscale.txt; exit $$status

adc-vcm: rtl layout extracted
	mkdir -p build/adc-vcm
	signoff sim $(CONFIG) adc --corner tt_1p20V_27C,ss_1p08V_m20C --at vin=$(LOCKED_VIN) --at vcm=0.55,0.65 -j $(JOBS) --out build/adc-vcm/runs > build/adc-vcm/sim.txt 2>&1; \
	status=$$?; $(PYTHON) -m measure.frame --collect build/adc-vcm/runs > build/adc-vcm.txt; cat build/adc-vcm.txt; exit $$status

fullscale-step: rtl layout extracted
	mkdir -p build/fullscale-step
	signoff sim $(CONFIG) adc_step --corner ss_1p08V_m20C --at vin_first=-0.59 --at vin_second=0.59 -j $(JOBS) --out build/fullscale-step/runs > build/fullscale-step/sim.txt 2>&1; \
	status=$$?; $(PYTHON) -m measure.frame --collect build/fullscale-step/runs > build/fullscale-step.txt; cat build/fullscale-step.txt; exit $$status

# 24 frames a corner on the adc_cosim bench, which gave the transistor logic's codes at the own rows' inputs,
# about 1 cpu minute each; the issue's corner is ss_1p08V_m20C, RESIDUE_CORNER runs another
RESIDUE_CORNER ?= ss_1p08V_m20C

residues: rtl layout extracted
	mkdir -p build/residues/$(RESIDUE_CORNER)
	signoff sim $(CONFIG) adc_cosim --corner $(RESIDUE_CORNER) --at vin=$(RESIDUE_VIN) -j $(JOBS) --out build/residues/$(RESIDUE_CORNER)/runs > build/residues/$(RESIDUE_CORNER)/sim.txt 2>&1; \
	status=$$?; $(PYTHON) -m measure.frame --collect build/residues/$(RESIDUE_CORNER)/runs > build/residues/$(RESIDUE_CORNER).txt; cat build/residues/$(RESIDUE_CORNER).txt; exit $$status
