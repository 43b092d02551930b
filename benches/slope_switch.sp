Divot slope_switch: closed slope switch at R2's current, over -40 to 85 C at the corner's process and supply
.param unit_na=6

* supply and the switch's gate through a kit buffer
Vdd vdd 0 dc {vdd}
Vpin pin 0 dc {vdd}
Xpin gate pin vdd 0 sg13g2_buf_1

* R2's current: a Q1 unit's VBE, at its PTAT current, across the 64 main units and code 8's short
* units. The closed switch ties the string's foot to vss, so its drain sits under a millivolt above
* vss, as the tap does in the core.
Bunit 0 vbe i = {unit_na}*1e-9*(temper + 273.15)/300.15
XQ vbe vbe 0 0 npn13G2 Nx=1 selft=0
Ecopy top 0 vbe 0 1
.subckt main_eight a b
XR1 a n1 0 rhigh w=0.5e-6 l=15.83e-6 m=1 b=0
XR2 n1 n2 0 rhigh w=0.5e-6 l=15.83e-6 m=1 b=0
XR3 n2 n3 0 rhigh w=0.5e-6 l=15.83e-6 m=1 b=0
XR4 n3 n4 0 rhigh w=0.5e-6 l=15.83e-6 m=1 b=0
XR5 n4 n5 0 rhigh w=0.5e-6 l=15.83e-6 m=1 b=0
XR6 n5 n6 0 rhigh w=0.5e-6 l=15.83e-6 m=1 b=0
XR7 n6 n7 0 rhigh w=0.5e-6 l=15.83e-6 m=1 b=0
XR8 n7 b 0 rhigh w=0.5e-6 l=15.83e-6 m=1 b=0
.ends main_eight
.subckt short_eight a b
XR1 a n1 0 rhigh w=0.5e-6 l=5.94e-6 m=1 b=0
XR2 n1 n2 0 rhigh w=0.5e-6 l=5.94e-6 m=1 b=0
XR3 n2 n3 0 rhigh w=0.5e-6 l=5.94e-6 m=1 b=0
XR4 n3 n4 0 rhigh w=0.5e-6 l=5.94e-6 m=1 b=0
XR5 n4 n5 0 rhigh w=0.5e-6 l=5.94e-6 m=1 b=0
XR6 n5 n6 0 rhigh w=0.5e-6 l=5.94e-6 m=1 b=0
XR7 n6 n7 0 rhigh w=0.5e-6 l=5.94e-6 m=1 b=0
XR8 n7 b 0 rhigh w=0.5e-6 l=5.94e-6 m=1 b=0
.ends short_eight
XMAIN1 top m1 main_eight
XMAIN2 m1 m2 main_eight
XMAIN3 m2 m3 main_eight
XMAIN4 m3 m4 main_eight
XMAIN5 m4 m5 main_eight
XMAIN6 m5 m6 main_eight
XMAIN7 m6 m7 main_eight
XMAIN8 m7 foot main_eight
XSHORT foot tap short_eight
Vsense tap drain dc 0

* one short unit, a slope step, at the few millivolts it carries in operation
Vstep step 0 dc 3m
XRSTEP step 0 0 rhigh w=0.5e-6 l=5.94e-6 m=1 b=0

* switch 8 of both branches closed, the others open with their taps on vss
Xslope 0
+ 0 0 0 0 0 0 0 gate 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 drain 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ divot_slope

* The tap sits about a millivolt above vss, so node voltages converge to 1 nV.
.option vntol=1e-9

.control
save v(drain) i(vsense) i(vstep)
dc temp -40 85 1
let ron_kohm = v(drain)/i(vsense)/1e3
let step_kohm = -3m/i(vstep)/1e3
let drain_mv = v(drain)*1e3
let current_na = i(vsense)*1e9
meas dc ron_m40c_kohm find ron_kohm at=-40
meas dc ron_27c_kohm find ron_kohm at=27
meas dc ron_85c_kohm find ron_kohm at=85
meas dc step_27c_kohm find step_kohm at=27
meas dc drain_27c_mv find drain_mv at=27
meas dc current_27c_na find current_na at=27
let ron_change_kohm = vecmax(ron_kohm) - vecmin(ron_kohm)
let change_per_step = ron_change_kohm/step_27c_kohm
echo "ron_change_kohm = $&ron_change_kohm"
echo "change_per_step = $&change_per_step"
.endc
.end
