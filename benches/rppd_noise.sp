* ==============================================================================
* rppd_noise.sp  Thermal noise of one rppd resistor in .noise
* ==============================================================================

* 10 kohm rppd driven by a current source, noise at its top node
Iin     0     top   dc 1u ac 1
XR      top   0     0          rppd w=0.5u l=19.1u b=0

.option sparse
.control
op
let resistance_kohm = 1e3 * v(top)
print resistance_kohm
noise v(top) Iin lin 3 1meg 3meg
setplot noise1
let density_nv = 1e9 * onoise_spectrum[0]
print density_nv
.endc
.end
