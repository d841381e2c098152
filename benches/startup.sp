* ==============================================================================
* startup.sp  Bias start-up, supply ramp and pd pulse
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and power-down
* ------------------------------------------------------------------------------
Vdd     vdd   0     pwl(0 0 10u {vdd})
Vpd     pd    0     pwl(0 0 14u 0 14.001u {vdd} 15u {vdd} 15.001u 0)

* ------------------------------------------------------------------------------
* Bias and its loads
* ------------------------------------------------------------------------------
* The slice reference feeds a diode that stands in for the rail regulator's
* input, which is not part of this bench.
Xbias   ib    ibs   is    bgood pd    vdd   0     ginslice_bias
XMlibs  ibs   ibs   0     0     sg13_lv_nmos w=20u l=2u ng=4
Vib     ib    ibd   0
XMload  ibd   ibd   0     0     sg13_lv_nmos w=20u l=2u ng=4
Vis     is    isd   0
XMsload isd   isd   0     0     sg13_lv_nmos w=40u l=2u ng=8
Cbgood  bgood 0     5f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
save v(vdd) v(pd) v(bgood) i(Vib) i(Vis) @n.xbias.xmstart.nsg13_lv_nmos[ids]
+    @n.xbias.xmsstar.nsg13_lv_nmos[ids]
tran 5n 17u 0 5n

let vdd    = v(vdd)
let pd     = v(pd)
let iref   = i(Vib)
let istart = @n.xbias.xmstart.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata startup.dat vdd pd iref istart

* slice reference, the same figures as the loop reference
* Its start-up time is the later of the settling after the ramp end (vdd
* within 1%) and after the pd release, each to within 5% of the final current.
let islice  = i(Vis)
let isstart = abs(@n.xbias.xmsstar.nsg13_lv_nmos[ids])
meas tran islice_end avg islice  from=16.9u to=17u
meas tran isstart_end avg isstart from=16.9u to=17u
let is_ua      = 1e6 * islice_end
let skick_pct  = 100 * isstart_end / islice_end
let outside    = abs(islice - islice_end) - 0.05 * islice_end
meas tran ramp_in when outside=0 fall=last from=0 to=14u
meas tran pulse_in when outside=0 fall=last from=15u to=17u
let sstart_ns  = 1e9 * max(ramp_in - 0.99 * 10u, pulse_in - 15.0005u)

* bgood against both currents
* bgood_lead_ns is the least time from either current passing half its final
* value to the rise of bgood, after the ramp and after the pd release.
let halfvdd = 0.5 * vdd[length(vdd) - 1]
let bg      = v(bgood) - halfvdd
let ir_half = iref - 0.5 * mean(iref[length(iref) - 20, length(iref) - 1])
let is_half = islice - 0.5 * islice_end
meas tran bgood_ramp when bg=0 rise=1 from=0 to=14u
meas tran bgood_pulse when bg=0 rise=1 from=15u to=17u
meas tran ir_ramp when ir_half=0 rise=last from=0 to=14u
meas tran ir_pulse when ir_half=0 rise=last from=15u to=17u
meas tran is_ramp when is_half=0 rise=last from=0 to=14u
meas tran is_pulse when is_half=0 rise=last from=15u to=17u
let lead_ramp  = bgood_ramp - max(ir_ramp, is_ramp)
let lead_pulse = bgood_pulse - max(ir_pulse, is_pulse)
let bgood_lead_ns = 1e9 * min(lead_ramp, lead_pulse)
let bgood_ns      = 1e9 * max(bgood_ramp - 0.99 * 10u, bgood_pulse - 15.0005u)
print is_ua skick_pct sstart_ns bgood_lead_ns bgood_ns
.endc
.end
