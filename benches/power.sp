* lerbti core power in measure and stress mode, on the schematic with its wire loads
.include lerbti_core_wired.spice

* SUPPLIES
vcore vdd_core 0 dc {vdd}
vdrv vdd_drv 0 dc {vdd}
vstr vstr 0 pwl(0 {vdd} 6u {vdd} 6.01u {vstress})

* BIAS GENERATOR, CUT BY STRESS
.include lerbti_bias.spice
xbias vdd_drv stress bias_sw lerbti_bias
vibias bias_sw ibias dc 0

* CONTROL, MEASURE UNTIL 6 US THEN STRESS
vstress_in stress_in 0 pwl(0 0 6u 0 6.001u {vdd})
vring_en_in ring_en_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 5.5u {vdd} 5.501u 0)
vtrim_lo trim_lo 0 dc 0
vtrim_hi trim_hi 0 dc {vdd}
xbs stress_in 0 0 vdd_drv vdd_drv stress sky130_fd_sc_hd__buf_2
xbe ring_en_in 0 0 vdd_drv vdd_drv ring_en sky130_fd_sc_hd__buf_2
xbt0 trim_lo 0 0 vdd_drv vdd_drv trim0 sky130_fd_sc_hd__buf_2
xbt1 trim_lo 0 0 vdd_drv vdd_drv trim1 sky130_fd_sc_hd__buf_2
xbt2 trim_lo 0 0 vdd_drv vdd_drv trim2 sky130_fd_sc_hd__buf_2
xbt3 trim_lo 0 0 vdd_drv vdd_drv trim3 sky130_fd_sc_hd__buf_2
xbt4 trim_lo 0 0 vdd_drv vdd_drv trim4 sky130_fd_sc_hd__buf_2
xbt5 trim_hi 0 0 vdd_drv vdd_drv trim5 sky130_fd_sc_hd__buf_2

* CORE AND ITS LOAD
xcore vdd_core 0 vstr ibias stress ring_en trim0 trim1 trim2 trim3 trim4 trim5 ring_out lerbti_core_wired
cwire ring_out 0 20f
xclk ring_out 0 0 vdd_drv vdd_drv ring_clk sky130_fd_sc_hd__clkbuf_1

.save v(ring_out) v(vdd_core) v(vstr) i(vcore) i(vstr) i(vibias)
.save @m.xcore.xtrim.xmnm0.msky130_fd_pr__nfet_01v8[id] @m.xcore.xring.xmnb.msky130_fd_pr__nfet_01v8[id]
.save @m.xcore.xring.xhdr.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
tran 1n 40u

* MEASURE MODE, WHOLE RING CYCLES
meas tran v_core avg v(vdd_core) from=1u to=5u
meas tran t_first when v(ring_out)=$&v_core/2 rise=10
meas tran t_last when v(ring_out)=$&v_core/2 rise=30
let p_total = -v(vdd_core)*i(vcore) - v(vstr)*i(vstr) + v(vdd_core)*i(vibias)
meas tran p_meas avg p_total from=$&t_first to=$&t_last
meas tran i_vstr avg i(vstr) from=$&t_first to=$&t_last
meas tran i_bias avg i(vibias) from=$&t_first to=$&t_last
meas tran i_trim_unit avg @m.xcore.xtrim.xmnm0.msky130_fd_pr__nfet_01v8[id] from=$&t_first to=$&t_last
meas tran i_ring_bias avg @m.xcore.xring.xmnb.msky130_fd_pr__nfet_01v8[id] from=$&t_first to=$&t_last
meas tran i_rail avg @m.xcore.xring.xhdr.msky130_fd_pr__pfet_01v8[id] from=$&t_first to=$&t_last
let ring_mhz = 20/(t_last-t_first)/1e6
let measure_uw = p_meas*1e6
let vstr_na = -i_vstr*1e9
let ibias_na = i_bias*1e9
let trim_reference_na = 4*i_trim_unit*1e9
let ring_bias_na = i_ring_bias*1e9
let ring_trigger_rail_na = abs(i_rail)*1e9
print ring_mhz measure_uw vstr_na ibias_na trim_reference_na ring_bias_na ring_trigger_rail_na

* STRESS MODE, LEAKAGE ONLY
meas tran p_stress avg p_total from=30u to=40u
let stress_nw = p_stress*1e9
print stress_nw
.endc

.end
