* chopper-stabilised 1.2 V bandgap reference, top level

.subckt bgr_top VDD VSS CLK RST_N CHOP_EN PHASE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF

xgen VDD VSS CLK RST_N CHOP_EN PHASE PI1 PI1B PI2 PI2B PO1 PO1B PO2 PO2B BYPASS_N chopgen
xcore VDD VSS EA EB OBOT INP INN PI1 PI1B PI2 PI2B bgr_core
xmirror VDD GATE EA EB OTOP IBIAS SENSE bgr_mirror
xamp VDD VSS INP INN GATE IBIAS PO1 PO1B PO2 PO2B bgr_amp
xstart VDD VSS GATE SENSE bgr_startup
xtrim VDD VSS OTOP OBOT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VTAP bgr_trim
xfilter VDD VSS VTAP BYPASS_N VREF bgr_filter

* Estimated wire loads, about 0.15 fF/um of metal 2 over the routes that the floorplan
* implies. They come out once a block is drawn and extracted, so the core's nets have none.
cw_gate GATE VSS 30f
cw_ibias IBIAS VSS 10f
cw_sense SENSE VSS 10f
cw_otop OTOP VSS 15f
cw_vtap VTAP VSS 10f
cw_po1 PO1 VSS 20f
cw_po1b PO1B VSS 20f
cw_po2 PO2 VSS 20f
cw_po2b PO2B VSS 20f
cw_bypass BYPASS_N VSS 10f

.ends bgr_top
