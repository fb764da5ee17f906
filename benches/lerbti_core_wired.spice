* lerbti_core with the estimated wire loads of the schematic, for benches held on the schematic
.subckt lerbti_core_wired VDD VSS VSTR IBIAS STRESS RING_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RING_OUT

XMUX VDD VSS VSTR STRESS VG DUT_GATE STRESS_H STRESS_HB lerbti_mux
XSENSE VDD VSS VSTR IBIAS STRESS STRESS_HB VG DUT_GATE IDUT lerbti_sense
XTRIM VDD VSS STRESS IDUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VBN lerbti_trim
XRING VDD VSS RING_EN VBN VRING RING_N0 RING_N1 RING_N2 RING_N3 RING_NODE lerbti_ring
XTRIG VDD VSS VRING VBN RING_EN RING_NODE RING_OUT lerbti_trigger

* WIRE LOADS BETWEEN BLOCKS
CW_VG VG VSS 5f $ mux to sense, 25 um of met1
CW_DG DUT_GATE VSS 5f
CW_SH STRESS_HB VSS 5f
CW_IDUT IDUT VSS 6f $ sense to trim, 30 um
CW_VBN VBN VSS 8f $ trim to ring and trigger, 40 um
CW_VRING VRING VSS 6f
CW_N0 RING_N0 VSS 2.7f $ ring stage nodes, 5 um of metal2 and the stage's own wiring
CW_N1 RING_N1 VSS 2.7f
CW_N2 RING_N2 VSS 2.7f
CW_N3 RING_N3 VSS 2.7f
CW_NODE RING_NODE VSS 3.3f $ last stage node with the trigger tap
.ends lerbti_core_wired
