* supply, pins and load

* pin codes and ramp time
.param code=16 iload=0 tramp=10u
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param sink_window=0 slope=8
.param slope0={slope-2*floor(slope/2)} slope1={floor(slope/2)-2*floor(slope/4)}
.param slope2={floor(slope/4)-2*floor(slope/8)} slope3={floor(slope/8)-2*floor(slope/16)}

* Supply ramp from 0 V, then two dips of the supply and the pins, each to its level for dip_hold
* with edges of dip_edge. The dips come after the end of any run unless a deck moves them.
.param dip_at=1 dip_level=0 dip2_at=2 dip2_level=0 dip_hold=50u dip_edge=1u
.param dip_end={dip_at+2*dip_edge+dip_hold} dip2_end={dip2_at+2*dip_edge+dip_hold}
Vdd vdd 0 dc {vdd} PWL(0 0 {tramp} {vdd} {dip_at} {vdd} {dip_at+dip_edge} {dip_level} {dip_end-dip_edge} {dip_level}
+ {dip_end} {vdd} {dip2_at} {vdd} {dip2_at+dip_edge} {dip2_level} {dip2_end-dip_edge} {dip2_level} {dip2_end} {vdd})

* trim pins through kit buffers
Vdrive drive 0 dc {vdd} PWL(0 0 {tramp} {vdd} {dip_at} {vdd} {dip_at+dip_edge} {dip_level} {dip_end-dip_edge} {dip_level}
+ {dip_end} {vdd} {dip2_at} {vdd} {dip2_at+dip_edge} {dip2_level} {dip2_end-dip_edge} {dip2_level} {dip2_end} {vdd})
Vpin0 pin0 0 dc {bit0*vdd} PWL(0 0 {tramp} {bit0*vdd} {dip_at} {bit0*vdd} {dip_at+dip_edge} {bit0*dip_level} {dip_end-dip_edge} {bit0*dip_level}
+ {dip_end} {bit0*vdd} {dip2_at} {bit0*vdd} {dip2_at+dip_edge} {bit0*dip2_level} {dip2_end-dip_edge} {bit0*dip2_level} {dip2_end} {bit0*vdd})
Vpin1 pin1 0 dc {bit1*vdd} PWL(0 0 {tramp} {bit1*vdd} {dip_at} {bit1*vdd} {dip_at+dip_edge} {bit1*dip_level} {dip_end-dip_edge} {bit1*dip_level}
+ {dip_end} {bit1*vdd} {dip2_at} {bit1*vdd} {dip2_at+dip_edge} {bit1*dip2_level} {dip2_end-dip_edge} {bit1*dip2_level} {dip2_end} {bit1*vdd})
Vpin2 pin2 0 dc {bit2*vdd} PWL(0 0 {tramp} {bit2*vdd} {dip_at} {bit2*vdd} {dip_at+dip_edge} {bit2*dip_level} {dip_end-dip_edge} {bit2*dip_level}
+ {dip_end} {bit2*vdd} {dip2_at} {bit2*vdd} {dip2_at+dip_edge} {bit2*dip2_level} {dip2_end-dip_edge} {bit2*dip2_level} {dip2_end} {bit2*vdd})
Vpin3 pin3 0 dc {bit3*vdd} PWL(0 0 {tramp} {bit3*vdd} {dip_at} {bit3*vdd} {dip_at+dip_edge} {bit3*dip_level} {dip_end-dip_edge} {bit3*dip_level}
+ {dip_end} {bit3*vdd} {dip2_at} {bit3*vdd} {dip2_at+dip_edge} {bit3*dip2_level} {dip2_end-dip_edge} {bit3*dip2_level} {dip2_end} {bit3*vdd})
Vpin4 pin4 0 dc {bit4*vdd} PWL(0 0 {tramp} {bit4*vdd} {dip_at} {bit4*vdd} {dip_at+dip_edge} {bit4*dip_level} {dip_end-dip_edge} {bit4*dip_level}
+ {dip_end} {bit4*vdd} {dip2_at} {bit4*vdd} {dip2_at+dip_edge} {bit4*dip2_level} {dip2_end-dip_edge} {bit4*dip2_level} {dip2_end} {bit4*vdd})
Xpin0 trim0 pin0 drive 0 sg13g2_buf_1
Xpin1 trim1 pin1 drive 0 sg13g2_buf_1
Xpin2 trim2 pin2 drive 0 sg13g2_buf_1
Xpin3 trim3 pin3 drive 0 sg13g2_buf_1
Xpin4 trim4 pin4 drive 0 sg13g2_buf_1

* sink window and slope pins
Vpin_sink pin_sink 0 dc {sink_window*vdd} PWL(0 0 {tramp} {sink_window*vdd} {dip_at} {sink_window*vdd} {dip_at+dip_edge} {sink_window*dip_level} {dip_end-dip_edge} {sink_window*dip_level}
+ {dip_end} {sink_window*vdd} {dip2_at} {sink_window*vdd} {dip2_at+dip_edge} {sink_window*dip2_level} {dip2_end-dip_edge} {sink_window*dip2_level} {dip2_end} {sink_window*vdd})
Vpin_slope0 pin_slope0 0 dc {slope0*vdd} PWL(0 0 {tramp} {slope0*vdd} {dip_at} {slope0*vdd} {dip_at+dip_edge} {slope0*dip_level} {dip_end-dip_edge} {slope0*dip_level}
+ {dip_end} {slope0*vdd} {dip2_at} {slope0*vdd} {dip2_at+dip_edge} {slope0*dip2_level} {dip2_end-dip_edge} {slope0*dip2_level} {dip2_end} {slope0*vdd})
Vpin_slope1 pin_slope1 0 dc {slope1*vdd} PWL(0 0 {tramp} {slope1*vdd} {dip_at} {slope1*vdd} {dip_at+dip_edge} {slope1*dip_level} {dip_end-dip_edge} {slope1*dip_level}
+ {dip_end} {slope1*vdd} {dip2_at} {slope1*vdd} {dip2_at+dip_edge} {slope1*dip2_level} {dip2_end-dip_edge} {slope1*dip2_level} {dip2_end} {slope1*vdd})
Vpin_slope2 pin_slope2 0 dc {slope2*vdd} PWL(0 0 {tramp} {slope2*vdd} {dip_at} {slope2*vdd} {dip_at+dip_edge} {slope2*dip_level} {dip_end-dip_edge} {slope2*dip_level}
+ {dip_end} {slope2*vdd} {dip2_at} {slope2*vdd} {dip2_at+dip_edge} {slope2*dip2_level} {dip2_end-dip_edge} {slope2*dip2_level} {dip2_end} {slope2*vdd})
Vpin_slope3 pin_slope3 0 dc {slope3*vdd} PWL(0 0 {tramp} {slope3*vdd} {dip_at} {slope3*vdd} {dip_at+dip_edge} {slope3*dip_level} {dip_end-dip_edge} {slope3*dip_level}
+ {dip_end} {slope3*vdd} {dip2_at} {slope3*vdd} {dip2_at+dip_edge} {slope3*dip2_level} {dip2_end-dip_edge} {slope3*dip2_level} {dip2_end} {slope3*vdd})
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
