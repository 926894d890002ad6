* chopper-stabilised 1.2 V bandgap reference, top level

.subckt bgr_top VDD VSS CLK RST_N CHOP_EN PHASE CURVE_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF

xgen VDD VSS CLK RST_N CHOP_EN PHASE PI1 PI1B PI2 PI2B PO1 PO1B PO2 PO2B BYPASS_N chopgen
xcore VDD VSS EA EB OBOT INP INN PI1 PI1B PI2 PI2B bgr_core
xmirror VDD VSS GATE EA EB OTOP IBIAS SENSE bgr_mirror
xamp VDD VSS INP INN GATE IBIAS PO1 PO1B PO2 PO2B bgr_amp
xstart VDD VSS GATE SENSE IBIAS bgr_startup
xtrim VDD VSS OTOP OBOT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VTAP bgr_trim
xfilter VDD VSS VTAP BYPASS_N VREF bgr_filter
xcurve VDD VSS GATE EA EB CURVE_EN bgr_curve

* Estimated wire loads
* About 0.15 fF/um of metal 2 over the routes of the floorplan below. The core's own wiring is
* extracted, but its routes to the blocks that are not drawn yet keep an estimate here.
* Floorplan, under the core's bus: the amplifier below the input chopper, the generator to its left,
* the mirror to its right with the trim below it, then the filter and C_GATE. The curvature block sits
* left of the core, beside the generator.
cw_gate GATE VSS 30f
cw_ibias IBIAS VSS 10f
cw_start_ibias IBIAS VSS 12f  $ start-up to the amplifier's bias, 80 um
cw_sense SENSE VSS 10f
cw_otop OTOP VSS 15f
cw_vtap VTAP VSS 10f
cw_po1 PO1 VSS 20f
cw_po1b PO1B VSS 20f
cw_po2 PO2 VSS 20f
cw_po2b PO2B VSS 20f
cw_bypass BYPASS_N VSS 10f

* core to amplifier, 50 um each
* INP and INN are matched in length and shielded, so they load VSS and not each other.
cw_inp INP VSS 7.5f
cw_inn INN VSS 7.5f

* core to mirror, 80 um each
cw_ea EA VSS 12f
cw_eb EB VSS 12f

* core to trim, 140 um down between the amplifier and the mirror
cw_obot OBOT VSS 21f

* core to curvature block, 60 um each, and its enable from the pad ring
cw_curve_ea EA VSS 9f
cw_curve_eb EB VSS 9f
cw_curve_gate GATE VSS 15f
cw_curve_en CURVE_EN VSS 10f

* generator to input chopper, 60 um each
cw_pi1 PI1 VSS 9f
cw_pi1b PI1B VSS 9f
cw_pi2 PI2 VSS 9f
cw_pi2b PI2B VSS 9f

.ends bgr_top
