* ==============================================================================
* ginslice_loop.sp  Offset-cancellation loop with preset and acquire timer
* ==============================================================================
.subckt ginslice_loop out ref vsink vs0 ib bgood rgood pd vdd vss

* bias from the reference
XMib    ib    ib    vss   vss  sg13_lv_nmos w=20u l=2u ng=4      ; takes the 10 uA reference
XMpdib  ib    pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum, holds ib low in power-down

* standing current and its sink copy
XMi0    p0    ib    vss   vss  sg13_lv_nmos w=15u l=2u ng=3      ; I0 = 7.5 uA, 4.5 uA at slow_cold
XMp0d   p0    p0    vdd   vdd  sg13_lv_pmos w=4u  l=1u           ; L = 1u for matching to XMp0
XMp0    vs0   p0    vdd   vdd  sg13_lv_pmos w=4u  l=1u           ; mirror 1:1 into the sink copy
XMs0    vs0   vs0   s0    vss  sg13_lv_nmos w=2u  l=1u           ; same as a slice sink
XRs0    s0    vss   vss        rppd w=0.5u l=19u b=0             ; same degeneration as a slice sink
Cw_vs0  vs0   vss   10f

* input low-pass on out
XRlp    out   outlp vss        rppd w=0.5u l=9.6u b=0            ; 5 kohm, the pair gates add about 1 pF
XClp    outlp vss              cap_cmim w=11.5u l=11.5u          ; 0.2 pF, with the pair gates a pole near 25 MHz

* symmetrical OTA
* The NMOS mirror is cascoded, so xn sits near vsink and the PMOS mirrors see
* close drain voltages. The narrow cascodes lift xn to the vsink level at
* every corner; with wide ones xn sat 0.3 V low at fast_hot and gave 1.5 mV
* of systematic offset, and with narrower ones xn rose near vdd in acquire.
XM1a    xa    outlp tail  vss  sg13_lv_nmos w=120u l=2u ng=24    ; weak inversion at the lowest CM, 0.3 mV sigma
XM1b    xb    ref   tail  vss  sg13_lv_nmos w=120u l=2u ng=24    ; matches XM1a
XMp1a   xa    xa    vdd   vdd  sg13_lv_pmos w=24u l=2u ng=3      ; sets most of the offset, L = 2u keeps its pole near 10 MHz
XMp1b   xb    xb    vdd   vdd  sg13_lv_pmos w=24u l=2u ng=3      ; matches XMp1a
XMp2a   vsink xa    vdd   vdd  sg13_lv_pmos w=24u l=2u ng=3      ; matches XMp1a, out above ref raises vsink
XMp2b   xn    xb    vdd   vdd  sg13_lv_pmos w=24u l=2u ng=3      ; matches XMp2a
XMn3c   xn    xn    nc    vss  sg13_lv_nmos w=1.4u l=4u        ; narrow, lifts xn to the vsink level, still clear of vdd in acquire
XMn3    nc    nc    vss   vss  sg13_lv_nmos w=24u l=4u ng=4      ; 0.2 mV sigma
XMn4c   vsink xn    nd    vss  sg13_lv_nmos w=1.4u l=4u        ; matches XMn3c, vsink stays above 0.35 V
XMn4    nd    nc    vss   vss  sg13_lv_nmos w=24u l=4u ng=4      ; matches XMn3

* tail, track and acquire
XMt     tt1   ib    vss   vss  sg13_lv_nmos w=4u  l=2u           ; 2 uA, so leakage into vsink moves the input little
XMst    tail  run   tt1   vss  sg13_lv_nmos w=2u  l=0.13u        ; switch, 10 mV drop, off during the preset
XMta    ta1   ib    vss   vss  sg13_lv_nmos w=12u l=2u ng=2      ; 6 uA more, tail four times larger in acquire
XMsa1   ta2   acq   ta1   vss  sg13_lv_nmos w=2u  l=0.13u        ; switch, on in acquire
XMsa2   tail  run   ta2   vss  sg13_lv_nmos w=2u  l=0.13u        ; switch, off during the preset
Cw_tail tail  vss   5f

* integrator
XCint   vsink vss              cap_cmim w=136.6u l=136.6u        ; 28 pF, the mirror poles leave 1.1 dB of peaking at fast_cold

* low-pass bypass in acquire
XMbyn   out   acq   outlp vss  sg13_lv_nmos w=2u  l=0.13u        ; with the PMOS, a few kohm across 0.45 to 0.9 V
XMbyp   out   acqn  outlp vdd  sg13_lv_pmos w=4u  l=0.13u        ; twice the NMOS for the weaker hole mobility

* preset source
* The preset drives vsink from an eight-times copy of the vs0 diode, because
* vs0 alone would take 2 us to charge the integrator. After the preset the
* NMOS switch is split and its middle node held on vs0, so the half on vsink
* sees only the loop's correction across it and leaks little at fast_hot.
XMp8    p8    p0    vdd   vdd  sg13_lv_pmos w=32u l=1u ng=4      ; eight times I0
XMp8s   vpre  run   p8    vdd  sg13_lv_pmos w=8u  l=0.13u        ; off after the preset
XMs8    vpre  vpre  s8    vss  sg13_lv_nmos w=16u l=1u ng=8      ; eight slice sinks in parallel
XRs8    s8    vss   vss        rppd w=4u l=19u b=0               ; one eighth of a sink degeneration
XMprn   vsink preset pmid vss  sg13_lv_nmos w=4u   l=0.13u       ; near zero drain-source after the preset, wide for 28 pF
XMprm   pmid  preset vpre vss  sg13_lv_nmos w=4u   l=0.13u       ; takes the drop to vpre
XMprp   vsink run   vpre  vdd  sg13_lv_pmos w=2u   l=0.13u       ; with the NMOS pair, charges the integrator within the preset, leaks 2 nA at fast_hot
XMprh   pmid  run   vs0   vss  sg13_lv_nmos w=0.5u l=0.13u       ; holds pmid at the dark level of vsink
XMpdp   vpre  pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum pull-down

* start when the bias and the slice rail are both good
XMgn1   gon   bgood gn1   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum NAND
XMgn2   gn1   rgood vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum
XMgp1   gon   bgood vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u       ; minimum
XMgp2   gon   rgood vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u       ; minimum
XMgo_n  go    gon   vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum inverter
XMgo_p  go    gon   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u       ; twice the NMOS for a mid-rail trip

* preset delay
XRpre   go    prc   vss        rppd w=0.5u l=384u b=0            ; 200 kohm
XCpre   prc   vss              cap_cmim w=21.6u l=21.6u          ; 0.7 pF, about 100 ns for vpre to settle
XMprst  prc   pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; resets the delay in power-down
XMi1n   preset prc  vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum inverter
XMi1p   preset prc  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u       ; twice the NMOS for a mid-rail trip
XMi2n   run   preset vss  vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum inverter
XMi2p   run   preset vdd  vdd  sg13_lv_pmos w=1u   l=0.13u       ; twice the NMOS for a mid-rail trip

* acquire timer
* The timer is held at zero while the preset runs, so a pd pulse too short to
* discharge its 4 pF still restarts acquire with the preset it restarts. The
* RC ends acquire at least 0.5 us after the preset with bcs passives. The
* loop benches force acquire_rc to select a mode.
XRacq   go    acquire_rc vss   rppd w=0.5u l=623u b=0            ; 324 kohm, 0.9 us from the end of the preset at typical
XCacq   acquire_rc vss         cap_cmim w=51.6u l=51.6u          ; 4 pF
XMarst  acquire_rc pd  vss vss sg13_lv_nmos w=0.5u l=0.13u       ; resets the timer in power-down
XMarp   acquire_rc preset vss vss sg13_lv_nmos w=0.5u l=0.13u    ; holds the timer during the preset, 4 pF in 30 ns
XMi3n   acq   acquire_rc vss vss sg13_lv_nmos w=0.5u l=0.13u     ; minimum inverter
XMi3p   acq   acquire_rc vdd vdd sg13_lv_pmos w=1u  l=0.13u      ; twice the NMOS for a mid-rail trip
XMi4n   acqn  acq   vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum inverter
XMi4p   acqn  acq   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u       ; twice the NMOS for a mid-rail trip

* power-down
XMinvn  pdb   pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum inverter
XMinvp  pdb   pd    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u       ; twice the NMOS for a mid-rail trip
XMpu0   p0    pdb   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u       ; minimum pull-ups, hold the PMOS gates off
XMpua   xa    pdb   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u       ; minimum
XMpub   xb    pdb   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u       ; minimum
XMpdn   xn    pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum pull-downs, hold the NMOS gates off
XMpdc   nc    pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum
XMpds   vsink pd    pds   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum, pulls vsink to vss
XMpds2  pds   pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; stacked, 2 nA less leakage into vsink at fast_hot
XMpd0   vs0   pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u       ; minimum, pulls vs0 to vss
.ends ginslice_loop
