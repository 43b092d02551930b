Kit poly resistors alone in .noise, for a check against 4kTR at 27 C
* One rhigh and one rppd unit as divot_core uses them, each fed 10 nA from a noiseless current
* source, so that the output density at its node is the resistor's own. The density is read at
* 100 kHz, above the units' flicker corner at this current and far below their parasitic pole.
.lib cornerRES.lib res_typ
.temp 27
.option sparse

Ihigh 0 high dc 10n ac 1
XRhigh high 0 0 rhigh w=0.5e-6 l=15.83e-6 m=1 b=0
Ippd 0 ppd dc 10n ac 1
XRppd ppd 0 0 rppd w=0.5e-6 l=13.5e-6 m=1 b=0

.control
set numdgt=8
op
let rhigh_ohm = v(high)/10e-9
let rppd_ohm = v(ppd)/10e-9
echo "rhigh_ohm = $&rhigh_ohm"
echo "rppd_ohm = $&rppd_ohm"

noise v(high) Ihigh dec 1 10k 100k
let last = length(noise1.onoise_spectrum) - 1
let rhigh_density = noise1.onoise_spectrum[last]
echo "rhigh_density = $&rhigh_density"

noise v(ppd) Ippd dec 1 10k 100k
let last = length(noise3.onoise_spectrum) - 1
let rppd_density = noise3.onoise_spectrum[last]
echo "rppd_density = $&rppd_density"
.endc
.end
