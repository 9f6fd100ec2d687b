Rail detector: trip points, hysteresis and supply current on a slow ramp and at the pump's slopes
.include ../circuits/detector.spice
.include ../circuits/detector_wells.spice

* Slow ramp
* RAIL ramps slowly through both trip windows, since the detector's branches carry under 1 pA
* near the trip at ss_cold, 0 C. The hold at 0.75 V gives the settled supply current.
vsource source 0 pwl(0 0 1 0.35 11 0.70 11.5 0.75 12.5 0.75 13 0.8 13.5 0.8 14.5 0.65 24.5 0.30 25.5 0)
rsource source rail 100k
xdetector rail ready readyb tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 detector
xwells tap1 tap2 tap3 tap4 tap5 tap6 tap7 rail 0 detector_wells
cready ready 0 20f
xloadp load readyb rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadn load readyb 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
cload load 0 5f

* Pump slopes
* Two more copies see RAIL rise and fall at a fixed slope into 5 pF: 0.1 V/ms is the pump at
* 200 mV, tt, and 25 V/ms the fastest pump of all, ff_hot at 300 mV. Each ramp lasts 0.8 V over
* its slope, holds, and falls at the same slope. The hold is a fifth of the ramp, or 5 ms where that
* is longer, so that a detector that lags the ramp still trips on record at 0.8 V rather than not at
* all. The source resistances keep the rail's lag behind its source under a tenth of the ramp.
* The 0.1 V/ms source is 1 Mohm: at 20 Mohm the detector's own current near its trip (tens of nA
* at ff_hot, 70 C, where the inverters after the comparison conduct) held RAIL at 0.56 V, where the
* detector chattered and READY never counted as high; a pump that ramps this slowly is not one of
* the ff_hot corner's.
.param slope_pump = 100
.param slope_fast = 25e3
.param up_pump = {0.8 / slope_pump}
.param up_fast = {0.8 / slope_fast}
.param hold_pump = {max(0.2 * up_pump, 5m)}
.param hold_fast = {max(0.2 * up_fast, 5m)}
vpump source_pump tick_pump pwl(0 0 {up_pump} 0.8 {up_pump + hold_pump} 0.8 {2 * up_pump + hold_pump} 0)
rpump source_pump rail_pump 1meg
crail_pump rail_pump 0 5p
xdetector_pump rail_pump ready_pump readyb_pump tap1_pump tap2_pump tap3_pump tap4_pump tap5_pump tap6_pump tap7_pump 0 detector
xwells_pump tap1_pump tap2_pump tap3_pump tap4_pump tap5_pump tap6_pump tap7_pump rail_pump 0 detector_wells
cready_pump ready_pump 0 20f
xloadp_pump load_pump readyb_pump rail_pump rail_pump sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadn_pump load_pump readyb_pump 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
cload_pump load_pump 0 5f

vfast source_fast tick_fast pwl(0 0 {up_fast} 0.8 {up_fast + hold_fast} 0.8 {2 * up_fast + hold_fast} 0)
rfast source_fast rail_fast 500k
crail_fast rail_fast 0 5p
xdetector_fast rail_fast ready_fast readyb_fast tap1_fast tap2_fast tap3_fast tap4_fast tap5_fast tap6_fast tap7_fast 0 detector
xwells_fast tap1_fast tap2_fast tap3_fast tap4_fast tap5_fast tap6_fast tap7_fast rail_fast 0 detector_wells
cready_fast ready_fast 0 20f
xloadp_fast load_fast readyb_fast rail_fast rail_fast sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadn_fast load_fast readyb_fast 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
cload_fast load_fast 0 5f

* Breakpoints
* The slow ramp lets the step grow to 20 ms, which crossed a whole pump-slope ramp in a few steps
* and left its trip to interpolation: one step from 0.29 to 0.49 V read 0.386 V. Zero-volt pulse
* trains in series with the ramp sources put a breakpoint at every 10 mV of each rise and fall.
.param tick_pump = {0.01 / slope_pump}
.param tick_fast = {0.01 / slope_fast}
vtick_pump tick_pump 0 pulse(0 0 0 {tick_pump / 10} {tick_pump / 10} {tick_pump / 4} {tick_pump} {ceil((2 * up_pump + hold_pump) / tick_pump)})
vtick_fast tick_fast tick_fall pulse(0 0 0 {tick_fast / 10} {tick_fast / 10} {tick_fast / 4} {tick_fast} 81)
vtick_fall tick_fall 0 pulse(0 0 {up_fast + hold_fast} {tick_fast / 10} {tick_fast / 10} {tick_fast / 4} {tick_fast} 81)

* READY counts as high only above both 0.225 V and RAIL/2
bhigh high 0 v=min(v(ready)-0.225, v(ready)-0.5*v(rail))
bhigh_pump high_pump 0 v=min(v(ready_pump)-0.225, v(ready_pump)-0.5*v(rail_pump))
bhigh_fast high_fast 0 v=min(v(ready_fast)-0.225, v(ready_fast)-0.5*v(rail_fast))

* The largest step is 20 ms for the slow ramp. The PWL corners of the fast ramps are breakpoints,
* and the step control resolves the edges between them.
.tran 5m 25.5 0 20m
.meas tran trip_rise_v find v(rail) when v(high)=0 rise=1
.meas tran trip_fall_v find v(rail) when v(high)=0 fall=1 td=13.5
.meas tran hyst_mv param='(trip_rise_v-trip_fall_v)*1000'
.meas tran idd avg i(vsource) from=12 to=12.5
.meas tran idd_na param='abs(idd)*1e9'

.meas tran trip_rise_pump_v find v(rail_pump) when v(high_pump)=0 rise=1
.meas tran trip_fall_pump_v find v(rail_pump) when v(high_pump)=0 fall=1 td='up_pump+hold_pump'
.meas tran hyst_pump_mv param='(trip_rise_pump_v-trip_fall_pump_v)*1000'
.meas tran trip_rise_fast_v find v(rail_fast) when v(high_fast)=0 rise=1
.meas tran trip_fall_fast_v find v(rail_fast) when v(high_fast)=0 fall=1 td='up_fast+hold_fast'
.meas tran hyst_fast_mv param='(trip_rise_fast_v-trip_fall_fast_v)*1000'
.end
