# Drawn core
KLAYOUT ?= klayout
LAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-image

layout: build/layout/core.gds

build/layout/core.gds: layout/core.py ip/core.spice ip/cg_stage.spice ip/feedforward.spice ip/cs_stage.spice ip/combiner.spice
	$(LAYOUT_ENV) $(KLAYOUT) -zz -r layout/core.py

layout-image: build/layout/core.gds
	$(LAYOUT_ENV) $(KLAYOUT) -zz -r layout/core.py -rd image=doc/img/core_layout.png
