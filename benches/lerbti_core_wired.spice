* lerbti_core with the estimated wire loads of the schematic, for benches held on the schematic
.subckt lerbti_core_wired VDD VSS VSTR IBIAS STRESS RING_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RING_OUT

XMUX VDD VSS VSTR STRESS VG DUT_GATE STRESS_H STRESS_HB lerbti_mux
XSENSE VDD VSS VSTR IBIAS STRESS STRESS_HB VG DUT_GATE IDUT lerbti_sense
XTRIM VDD VSS STRESS IDUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VBN lerbti_trim
XRING VDD VSS RING_EN VBN VRING RING_N0 RING_N1 RING_N2 RING_N3 RING_NODE lerbti_ring
XTRIG VDD VSS VRING VBN RING_EN RING_NODE RING_OUT lerbti_trigger

* WIRE LOADS, ROUNDED FROM THE DRAWN CORE'S EXTRACTION AT TT
CW_VG VG VSS 92f
CW_DG DUT_GATE VSS 52f
CW_SH STRESS_HB VSS 21f
CW_IDUT IDUT VSS 53f
CW_VBN VBN VSS 31f
CW_VRING VRING VSS 6f
CW_N0 RING_N0 VSS 2.7f $ ring stage nodes, beside their MIM
CW_N1 RING_N1 VSS 2.6f
CW_N2 RING_N2 VSS 2.5f
CW_N3 RING_N3 VSS 2.7f
CW_NODE RING_NODE VSS 3.2f $ last stage node with the trigger tap
.ends lerbti_core_wired
