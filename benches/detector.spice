Rail detector: trip points, hysteresis and supply current
.include ../circuits/detector.spice

* RAIL ramps slowly through both trip windows, since the detector's branches carry under 1 pA
* near the trip at ss_cold, 0 C. The hold at 0.75 V gives the settled supply current.
vsource source 0 pwl(0 0 1 0.35 11 0.70 11.5 0.75 12.5 0.75 13 0.8 13.5 0.8 14.5 0.65 24.5 0.30 25.5 0)
rsource source rail 100k

xdetector rail ready readyb 0 detector
cready ready 0 20f

* stop gate input
xloadp load readyb rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadn load readyb 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
cload load 0 5f

* READY counts as high only above both 0.225 V and RAIL/2
bhigh high 0 v=min(v(ready)-0.225, v(ready)-0.5*v(rail))

.tran 5m 25.5 0 20m
.meas tran trip_rise_v find v(rail) when v(high)=0 rise=1
.meas tran trip_fall_v find v(rail) when v(high)=0 fall=1 td=13.5
.meas tran hyst_mv param='(trip_rise_v-trip_fall_v)*1000'
.meas tran idd avg i(vsource) from=12 to=12.5
.meas tran idd_na param='abs(idd)*1e9'
.end
