* ==============================================================================
* capture.sp  Dark operating point of the whole path, loop closed or opened
* ==============================================================================
.include ../cells/ginslice_core.sp
.include photodiode.inc

* supplies
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Vpd     pd    0     0
Vcath   cath  0     {vdd}

* dark photodiode
Xpd     in1 in2 in3 in4 in5 in6 in7 in8 cath photodiode

* macro built as in ginslice_frontend, with the sink line switched by mode
* (0 loop closed, 1 sinks on vs0, 2 sinks off)
.param mode=0
Xcore   in1 in2 in3 in4 in5 in6 in7 in8 out vcore pbias vg rail pd vdd vss ginslice_core
Rclose  vsink vcore {mode == 0 ? 1 : 1e12}
Ropen   vs0   vcore {mode == 1 ? 1 : 1e12}
Roff    vcore vss   {mode == 2 ? 1 : 1e12}
* With the loop opened its OTA output is parked on a copy of vs0 instead of
* railing.
Epark   vpark vss   vs0   vss   1
Rpark   vsink vpark {mode == 0 ? 1e12 : 1k}
Xreg    is    rail  vg    rgood pd    vdd   vss   ginslice_rail
Xrep    inr   sr    sr    vs0   vg    rail  pd    vdd   vss   ginslice_tia
XCdum   inr   vss   cap_cmim w=34.2u l=34.2u
Xref    sr    ref   refdrain pbias pd vdd   vss   ginslice_refunit
Xshare  refdrain pbias ibs pd   vdd   vss   ginslice_share
Cw_rd   refdrain vss 5f
Cw_sr   sr    vss   15f
Xloop   out   ref   vsink vs0   ib    bgood rgood pd    vdd   vss   ginslice_loop
Xbias   ib    ibs   is    bgood pd    vdd   vss   ginslice_bias
Cw_is   is    vss   10f
Cw_vs0  vs0   vss   20f
Cw_ib   ib    vss   10f
Cw_ibs  ibs   vss   10f
Cw_pb   pbias vss   30f
Cout    out   0     150f
Cref    ref   0     150f

* Each operating point is taken at the end of a dark start-up from all nodes
* at zero, because the direct solution fails to converge in some slow_cold
* draws.
.save v(out) v(ref) v(vsink) v(vs0) v(xloop.nd) v(vdd)
+     @n.xcore.xs1.xmsink.nsg13_lv_nmos[ids] @n.xcore.xs2.xmsink.nsg13_lv_nmos[ids]
+     @n.xcore.xs3.xmsink.nsg13_lv_nmos[ids] @n.xcore.xs4.xmsink.nsg13_lv_nmos[ids]
+     @n.xcore.xs5.xmsink.nsg13_lv_nmos[ids] @n.xcore.xs6.xmsink.nsg13_lv_nmos[ids]
+     @n.xcore.xs7.xmsink.nsg13_lv_nmos[ids] @n.xcore.xs8.xmsink.nsg13_lv_nmos[ids]
.control
* loop closed
tran 2n 5u uic
let last = length(time) - 1
let offset_closed_mv = 1e3 * (v(out)[last] - v(ref)[last])
let sinks = vector(8)
let sinks[0] = @n.xcore.xs1.xmsink.nsg13_lv_nmos[ids][last]
let sinks[1] = @n.xcore.xs2.xmsink.nsg13_lv_nmos[ids][last]
let sinks[2] = @n.xcore.xs3.xmsink.nsg13_lv_nmos[ids][last]
let sinks[3] = @n.xcore.xs4.xmsink.nsg13_lv_nmos[ids][last]
let sinks[4] = @n.xcore.xs5.xmsink.nsg13_lv_nmos[ids][last]
let sinks[5] = @n.xcore.xs6.xmsink.nsg13_lv_nmos[ids][last]
let sinks[6] = @n.xcore.xs7.xmsink.nsg13_lv_nmos[ids][last]
let sinks[7] = @n.xcore.xs8.xmsink.nsg13_lv_nmos[ids][last]
let sink_min_ua = 1e6 * vecmin(sinks)
let out_closed = v(out)[last]
let vsink_closed = v(vsink)[last]
let vs0_closed = v(vs0)[last]
let ota_n_margin = v(vsink)[last] - v(xloop.nd)[last]
let ota_p_margin = v(vdd)[last] - v(vsink)[last]
print offset_closed_mv sink_min_ua out_closed vsink_closed vs0_closed ota_n_margin ota_p_margin

* sinks on vs0, open-loop offset
alterparam mode = 1
reset
tran 2n 5u uic
let last = length(time) - 1
let offset_open_mv = 1e3 * (v(out)[last] - v(ref)[last])
let out_open_mv = 1e3 * v(out)[last]
print offset_open_mv out_open_mv
set out_open = "$&out_open_mv"
set offset_open = "$&offset_open_mv"

* sinks off, highest reach of out
* The sinks can only fall to zero, so an open-loop offset that leaves out
* below ref uses up part of the reach.
alterparam mode = 2
reset
tran 2n 5u uic
let last = length(time) - 1
let out_off_mv = 1e3 * v(out)[last]
let reach_mv = out_off_mv - $out_open
let reach_left_mv = reach_mv + $offset_open
print out_off_mv reach_mv reach_left_mv
.endc
.end
