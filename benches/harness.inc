* supply, pins and load

* pin codes and ramp time
.param code=16 iload=0 tramp=10u
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param sink_window=0 slope=8
.param slope0={slope-2*floor(slope/2)} slope1={floor(slope/2)-2*floor(slope/4)}
.param slope2={floor(slope/4)-2*floor(slope/8)} slope3={floor(slope/8)-2*floor(slope/16)}

* supply ramp from 0 V
Vdd vdd 0 dc {vdd} PWL(0 0 {tramp} {vdd})

* trim pins through kit buffers
Vdrive drive 0 dc {vdd} PWL(0 0 {tramp} {vdd})
Vpin0 pin0 0 dc {bit0*vdd} PWL(0 0 {tramp} {bit0*vdd})
Vpin1 pin1 0 dc {bit1*vdd} PWL(0 0 {tramp} {bit1*vdd})
Vpin2 pin2 0 dc {bit2*vdd} PWL(0 0 {tramp} {bit2*vdd})
Vpin3 pin3 0 dc {bit3*vdd} PWL(0 0 {tramp} {bit3*vdd})
Vpin4 pin4 0 dc {bit4*vdd} PWL(0 0 {tramp} {bit4*vdd})
Xpin0 trim0 pin0 drive 0 sg13g2_buf_1
Xpin1 trim1 pin1 drive 0 sg13g2_buf_1
Xpin2 trim2 pin2 drive 0 sg13g2_buf_1
Xpin3 trim3 pin3 drive 0 sg13g2_buf_1
Xpin4 trim4 pin4 drive 0 sg13g2_buf_1

* sink window and slope pins
Vpin_sink pin_sink 0 dc {sink_window*vdd} PWL(0 0 {tramp} {sink_window*vdd})
Vpin_slope0 pin_slope0 0 dc {slope0*vdd} PWL(0 0 {tramp} {slope0*vdd})
Vpin_slope1 pin_slope1 0 dc {slope1*vdd} PWL(0 0 {tramp} {slope1*vdd})
Vpin_slope2 pin_slope2 0 dc {slope2*vdd} PWL(0 0 {tramp} {slope2*vdd})
Vpin_slope3 pin_slope3 0 dc {slope3*vdd} PWL(0 0 {tramp} {slope3*vdd})
Xpin_sink trim_sink pin_sink drive 0 sg13g2_buf_1
Xpin_slope0 trim_slope0 pin_slope0 drive 0 sg13g2_buf_1
Xpin_slope1 trim_slope1 pin_slope1 drive 0 sg13g2_buf_1
Xpin_slope2 trim_slope2 pin_slope2 drive 0 sg13g2_buf_1
Xpin_slope3 trim_slope3 pin_slope3 drive 0 sg13g2_buf_1

* output load
Cload vref 0 10p
* The sink ramps with the supply, because a full sink at time zero drives vref far below ground
* (doc/failures/sink-at-zero-supply.md).
Isink 0 vref dc {iload} PWL(0 0 {tramp} {iload})

* Gear and 10 TOhm shunts are used, since the trapezoidal rule stops cold runs of the extracted
* core early in the ramp (doc/failures/startup-sense-diode-timestep.md).
.option method=gear
.option rshunt=1e13
