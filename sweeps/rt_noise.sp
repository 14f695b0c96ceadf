* tidewake Rt noise in .noise
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* Rt as drawn in the trim DAC, carrying a DC current near its own
ibias 0 rt_node 10n
xrt rt_node 0 0 sky130_fd_pr__res_xhigh_po W=0.35 L=406 mult=1
iprobe 0 rt_node dc 0 ac 1

.control
set num_threads=1
op
let rt_ohm = v(rt_node) / 10n
let thermal = sqrt(4 * 1.380649e-23 * 300.15 * rt_ohm)

noise v(rt_node) iprobe dec 1 1k 100k
setplot noise1
let rt_noise = onoise_spectrum[1]
echo "Rt from the operating point, ohm: $&op1.rt_ohm"
echo "Thermal noise of that resistance, V/rtHz: $&op1.thermal"
echo "Noise at Rt's node at 10 kHz from .noise, V/rtHz: $&rt_noise"
.endc
.end
