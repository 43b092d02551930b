Divot buf_loop: buffer loop gain by a Tian probe between the output and its inverting input
.include spice/divot.spice
.include benches/harness.inc

Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim_sink trim_slope0 trim_slope1 trim_slope2 trim_slope3 vref vg vg fb divot_loops
Vprobe vref fb dc 0 ac 1
Iprobe 0 fb dc 0 ac 0

.control
* voltage injection
ac dec 20 1 100meg
let driver_re = real(v(vref))
let driver_im = imag(v(vref))
let load_re = real(v(fb))
let load_im = imag(v(fb))

* current injection
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 100meg
let probe_re = real(i(vprobe))
let probe_im = imag(i(vprobe))
wrdata loop.txt ac1.driver_re ac1.driver_im ac1.load_re ac1.load_im probe_re probe_im
.endc
.end
