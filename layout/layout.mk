# Drawn core
KLAYOUT ?= klayout
LAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-image

layout: build/layout/core.gds build/layout/core_extracted.spice

build/layout/core.gds: layout/core.py ip/core.spice ip/cg_stage.spice ip/feedforward.spice ip/cs_stage.spice ip/combiner.spice
	$(LAYOUT_ENV) $(KLAYOUT) -zz -r layout/core.py

# Magic's extraction, its fingers merged for the benches
build/layout/core_extracted.spice: build/layout/core.gds layout/merge_fingers.py
	signoff extract signoff/core.toml core
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice $@

layout-image: build/layout/core.gds
	$(LAYOUT_ENV) $(KLAYOUT) -zz -r layout/core.py -rd image=doc/img/core_layout.png
