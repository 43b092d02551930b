# Device totals of ngspice's noise summary are wrong for the kit's MOS and resistors

Symptom: a noise analysis with a summary (`noise v(vref) vdd dec 10 0.1 10 1`, then `print all`
in the noise2 plot) on commit 7c890d4 at tt gave MP_LOADB an integrated output noise of 570 uVrms
and MP_LOADA 541 uVrms, while the whole output had 101.4 uVrms. Each R1 unit was listed at
144 uVrms.

Cause: for the devices that the kit loads as compiled Verilog-A (sg13_lv_nmos and sg13_lv_pmos
on PSP 103, rhigh and rppd on R3), the line that carries the device's own name holds another
number, not the sum of its generators, and the flicker generator is listed twice, once as zero.
The generator lines themselves add up: summed in quadrature over every device they give
101.45 uVrms, the analysis's own total. The built-in npn13G2 (VBIC) lists a total that matches
its generators.

Fix: contributions are read from the generator lines (`onoise_total_<device>_<generator>`),
summed in quadrature for each device, and the sum over all devices is checked against
onoise_total before a ranking is used.
