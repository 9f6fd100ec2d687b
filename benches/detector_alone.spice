Rail detector alone: rising trip and tap ratios on a fixed-slope ramp of RAIL into 5 pF
.include ../circuits/detector.spice
.include ../circuits/detector_wells.spice

* Fast ramp
* RAIL rises 0.8 V at slope_fast (V/s) through 500 kohm into 5 pF and holds for a fifth of the
* ramp, or 5 ms where that is longer, so that a detector that lags still trips on record at 0.8 V.
* The slope is the pump's at 300 mV, set for each corner and temperature by the row.
.param slope = {slope_fast}
.param up_fast = {0.8 / slope}
.param hold_fast = {max(0.2 * up_fast, 5m)}
vfast source_fast tick_fast pwl(0 0 {up_fast} 0.8)
rfast source_fast rail 500k
crail rail 0 5p
xdetector rail ready readyb tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 detector
xwells tap1 tap2 tap3 tap4 tap5 tap6 tap7 rail 0 detector_wells
cready ready 0 20f
xloadp load readyb rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadn load readyb 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
cload load 0 5f

* A breakpoint at every 10 mV of the rise, so that the trip is not read across one long step
.param tick_fast = {0.01 / slope}
vtick_fast tick_fast 0 pulse(0 0 0 {tick_fast / 10} {tick_fast / 10} {tick_fast / 4} {tick_fast} 81)

* READY counts as high only above both 0.225 V and RAIL/2
bhigh high 0 v=min(v(ready)-0.225, v(ready)-0.5*v(rail))

.tran {tick_fast / 10} {up_fast + hold_fast} 0 {tick_fast}
.meas tran trip_rise_fast_v find v(rail) when v(high)=0 rise=1

* Error of each tap against k/8 of RAIL as RAIL passes 0.55 V, in %
.meas tran tap1_v find v(tap1) when v(rail)=0.55 rise=1
.meas tran tap2_v find v(tap2) when v(rail)=0.55 rise=1
.meas tran tap3_v find v(tap3) when v(rail)=0.55 rise=1
.meas tran tap4_v find v(tap4) when v(rail)=0.55 rise=1
.meas tran tap5_v find v(tap5) when v(rail)=0.55 rise=1
.meas tran tap6_v find v(tap6) when v(rail)=0.55 rise=1
.meas tran tap7_v find v(tap7) when v(rail)=0.55 rise=1
.meas tran tap1_error_pct param='(tap1_v / (0.55 * 1 / 8) - 1) * 100'
.meas tran tap2_error_pct param='(tap2_v / (0.55 * 2 / 8) - 1) * 100'
.meas tran tap3_error_pct param='(tap3_v / (0.55 * 3 / 8) - 1) * 100'
.meas tran tap4_error_pct param='(tap4_v / (0.55 * 4 / 8) - 1) * 100'
.meas tran tap5_error_pct param='(tap5_v / (0.55 * 5 / 8) - 1) * 100'
.meas tran tap6_error_pct param='(tap6_v / (0.55 * 6 / 8) - 1) * 100'
.meas tran tap7_error_pct param='(tap7_v / (0.55 * 7 / 8) - 1) * 100'
.end
