Divot bgr_loop on the drawn core: the core comes extracted, the other leaves as netlisted
.include build/xschem/divot_mirror.spice
.include build/xschem/divot_startup.spice
.include build/xschem/divot_ladder.spice
.include build/xschem/divot_buffer.spice
.include build/xschem/divot_slope.spice
.include build/decoder/divot_decoder.spice
.include spice/divot.spice
.include benches/harness.inc

Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim_sink trim_slope0 trim_slope1 trim_slope2 trim_slope3 vref vg_drive vg vref divot_loops
Vprobe vg_drive vg dc 0 ac 1
Iprobe 0 vg dc 0 ac 0

.control
* voltage injection
ac dec 20 1 100meg
let driver_re = real(v(vg_drive))
let driver_im = imag(v(vg_drive))
let load_re = real(v(vg))
let load_im = imag(v(vg))

* current injection
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 100meg
let probe_re = real(i(vprobe))
let probe_im = imag(i(vprobe))
wrdata loop.txt ac1.driver_re ac1.driver_im ac1.load_re ac1.load_im probe_re probe_im
.endc
.end
