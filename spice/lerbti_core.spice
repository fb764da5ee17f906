* lerbti_core: mux, sense, trim, ring and trigger, as drawn
.include lerbti_mux.spice
.include lerbti_sense.spice
.include lerbti_trim.spice
.include lerbti_ring.spice
.include lerbti_trigger.spice

.subckt lerbti_core VDD VSS VSTR IBIAS STRESS RING_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RING_OUT

XMUX VDD VSS VSTR STRESS VG DUT_GATE STRESS_H STRESS_HB lerbti_mux
XSENSE VDD VSS VSTR IBIAS STRESS STRESS_HB VG DUT_GATE IDUT lerbti_sense
XTRIM VDD VSS STRESS IDUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VBN lerbti_trim
XRING VDD VSS RING_EN VBN VRING RING_N0 RING_N1 RING_N2 RING_N3 RING_NODE lerbti_ring
XTRIG VDD VSS VRING VBN RING_EN RING_NODE RING_OUT lerbti_trigger
.ends lerbti_core
