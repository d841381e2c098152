* ==============================================================================
* rppd_noise.sp  Thermal noise of one rppd resistor in .noise
* ==============================================================================

* 10 kohm rppd driven by a current source, noise at its top node
Iin     0     top   dc 1u ac 1
XR      top   0     0          rppd w=0.5u l=19.1u b=0

* absolute temperature as a node voltage
Bkelvin kelvin 0    v = temper + 273.15
Rkelvin kelvin 0    1meg

.option sparse
.control
op
let resistance_kohm = 1e3 * v(top)
let thermal_nv = 1e9 * sqrt(4 * 1.380649e-23 * v(kelvin) * resistance_kohm * 1e3)
print resistance_kohm thermal_nv
noise v(top) Iin lin 3 1meg 3meg
setplot noise1
let density_nv = 1e9 * onoise_spectrum[0]
print density_nv
.endc
.end
