Rail detector: trip on a fast ramp at the slope that each row sets
.include ../circuits/detector.spice

* RAIL rises at slope_fast (V/s) into 5 pF to 0.8 V, holds for a fifth of the rise or 5 ms, and falls
* at the same slope. The 500 kohm source keeps RAIL within a tenth of the ramp of its source.
.param slope = {slope_fast}
.param up = {0.8 / slope}
.param hold = {max(0.2 * up, 5m)}
vfast source tick pwl(0 0 {up} 0.8 {up + hold} 0.8 {2 * up + hold} 0)
rfast source rail 500k
crail rail 0 5p
xdetector rail ready readyb 0 detector
cready ready 0 20f
xloadp load readyb rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadn load readyb 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
cload load 0 5f

* A breakpoint at every 10 mV of the rise and the fall
.param tick = {0.01 / slope}
vtick tick tick_fall pulse(0 0 0 {tick / 10} {tick / 10} {tick / 4} {tick} 81)
vtick_fall tick_fall 0 pulse(0 0 {up + hold} {tick / 10} {tick / 10} {tick / 4} {tick} 81)

* READY counts as high only above both 0.225 V and RAIL/2
bhigh high 0 v=min(v(ready)-0.225, v(ready)-0.5*v(rail))

.tran {tick / 20} {2 * up + hold}
.meas tran trip_rise_fast_v find v(rail) when v(high)=0 rise=1
.meas tran trip_fall_fast_v find v(rail) when v(high)=0 fall=1 td='up+hold'
.meas tran hyst_fast_mv param='(trip_rise_fast_v-trip_fall_fast_v)*1000'
.end
