* ==============================================================================
* unit_load.inc  Common-mode load of a slice in the slice benches
* ==============================================================================
* One adder unit on eight times the adder load, with one of the eight share
* devices. An ideal integrator on its gate stands in for the share servo: it
* holds the unit drain at the servo's level, 0.62 of vdd, and leaves the gate
* grounded for signal as the servo's 20 pF does. Rpb gives the gate a DC path.
.subckt unit_load a pd vdd vss cw=21f
XMu     refu  a     vss   vss  sg13_lv_nmos w=14u l=0.13u ng=2
XMhdr   vddh  pd    vdd   vdd  sg13_lv_pmos w=8u  l=0.13u
XRl1    vddh  rmid  vss        rppd w=1u l=6.8u b=0
XRl2    rmid  refu  vss        rppd w=1u l=6.8u b=0
XMs     refu  pbias vdd   vdd  sg13_lv_pmos w=40u l=0.25u ng=8
Evt     vt    vss   vdd   vss  0.62
Gsv     vss   pbias refu  vt   1m
Cpb     pbias vss   1u
Rpb     pbias vdd   1g
Cw_refu refu  vss   {cw}
.ends unit_load
