Divot restart: after the start-up, a kit PMOS pulls vg to vdd for 5 us, then a 5 us pulse of 20 uA into vg
.include spice/divot.spice
.include benches/harness.inc
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim_sink trim_slope0 trim_slope1 trim_slope2 trim_slope3 vref vg vg vref divot_loops

* pull of vg to vdd from 80 to 85 us, gate edges of 0.2 us
Vstop stop 0 dc {vdd} PWL(0 0 {tramp} {vdd} 80u {vdd} 80.2u 0 85u 0 85.2u {vdd})
Xstop vg stop vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* charge into vg from 190 to 195 us, which lifts vg above vdd and couples stage 1 down through Cc
Ikick 0 vg dc 0 PWL(0 0 190u 0 190.2u 20u 195u 20u 195.2u 0)

.control
save v(vref)
* A step of at most 0.2 us halves the points of 0.1 us, and ss_cold still runs without a retry
tran 50n 300u 0 0.2u
linearize v(vref)
wrdata restart.txt v(vref)
.endc
.end
