* ============================================================================
* th.sp  -  CMOS track-and-hold with balance switch and low-leak gates
* ============================================================================

.subckt th vin vhold vdac track clk vdd vss

* ----------------------------------------------------------------------------
* Pump clocks
* ----------------------------------------------------------------------------
XMkick_p kick   clk   vdd vdd sg13_lv_pmos w=0.3u  l=2u    ng=1   $ slow kick edge, a sharp one stalled the simulator
XMkick_n kick   clk   vss vss sg13_lv_nmos w=0.15u l=2u    ng=1
XMclkb_p clkb   clk   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMclkb_n clkb   clk   vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMx_p    x      clk   vdd vdd sg13_lv_pmos w=0.3u  l=0.26u ng=1   $ rises ahead of kick, falls slowly
XMx_n    x      clk   vss vss sg13_lv_nmos w=0.15u l=1u    ng=1
XMy_p    y      clkb  vdd vdd sg13_lv_pmos w=0.3u  l=0.26u ng=1
XMy_n    y      clkb  vss vss sg13_lv_nmos w=0.15u l=1u    ng=1

* pump switch gates, about -0.9 vdd when on
* The skewed inverters switch each gate off fast and on slowly, so the reset
* and pass switches of a pump are never on together.
XCx      px     x     cap_cmim w=3u l=3u
XCy      py     y     cap_cmim w=3u l=3u
XMcx     vss    vss   px  vss sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMcy     vss    vss   py  vss sg13_lv_pmos w=0.3u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Hold-gate rail vneg = -k vdd
* ----------------------------------------------------------------------------
* The track NMOS leaks about 1 nA per um at ff, 85 C with its gate and source
* at 0 V, so its gate is taken below vss in hold. The kick reaches pump through
* the divider Cpump/(Cpump + Cdiv), k = 0.18, and pump is reset to vss by a
* switch, not a diode. vneg then tracks vdd whatever the thresholds, and
* vdd - vneg stays below 1.18 vdd = 1.56 V at 1.32 V.
XCpump   pump   kick  cap_cmim w=3.5u l=3.5u                     $ 20 fF
XCdiv    pump   vss   cap_cmim w=7.5u l=7.5u                     $ 86 fF, sets k
XMrst    vss    py    pump vss sg13_lv_pmos w=0.5u l=0.13u ng=1
XMpass   vneg   px    pump vss sg13_lv_pmos w=0.5u l=0.13u ng=1
XCstore  vneg   vss   cap_cmim w=14u l=14u                       $ 290 fF, vneg stays below -0.07 V through the hold edge and holds a Newton iterate
XMkeep   vss    vss   vneg vss sg13_lv_pmos w=0.15u l=0.13u ng=1 $ bounds vneg from above at power-up

* The NMOS devices whose sources switch to vneg sit in one isolated p-well tied
* to vneg. Their n+ junctions then face vneg, not the substrate. The
* n-isolation is on vss, so the well junction is reversed by -vneg and the
* isolation's own junction to the substrate carries no bias. On vdd, a Newton
* iterate of the supply at a strobe reached the well diode's breakdown branch,
* which the simulator evaluates unlimited, and the run stopped on a NaN.
Xiso     vneg   vss   vss  isolbox w=8u l=7u                    $ seven small devices and a well tie

* ----------------------------------------------------------------------------
* Dummy gate rail vgh = (1 - k) vdd
* ----------------------------------------------------------------------------
* The dummy is on through the whole conversion, and with vdd on its gate its
* tunnelling current charged vhold by 0.5 LSB at ff, 85 C. Its gate is driven
* to vgh in hold, which cuts that current by 3.5. The dummy then takes less
* charge than the switch gives up, -0.3 LSB at 0.05 V in at ff, 85 C.
XCq      q      kick  cap_cmim w=3.5u l=3.5u
XCqd     q      vdd   cap_cmim w=7.5u l=7.5u
XMrst2   vdd    y     q   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMpas2   vgh    x     q   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1
XCgh     vgh    vss   cap_cmim w=7u l=7u
XMkeep2a vgh    vgh   kg  vdd sg13_lv_pmos w=0.15u l=0.13u ng=1  $ operating point anchor, off in use
XMkeep2b kg     kg    vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Level shifter to vneg
* ----------------------------------------------------------------------------
XMinv_n  trackb track  vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMinv_p  trackb track  vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XMls_pa  a      track  vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XMls_pb  b      trackb vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XMls_na  a      track  na  vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ input-gated, little current while a flips
XMls_na2 na     b      vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1 $ short, a long one leaks more at ff
XMls_nb  b      trackb nb  vneg sg13_lv_nmos w=0.15u l=0.13u ng=1
XMls_nb2 nb     a      vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Hold gate g, then the dummy gate gd after it
* ----------------------------------------------------------------------------
XMg_p    g      a     vdd vdd  sg13_lv_pmos w=0.3u l=0.26u ng=1  $ weak, its leakage loads vneg in hold
XMg_n    g      a     vneg vneg sg13_lv_nmos w=0.5u l=0.13u ng=1  $ sharp turn-off edge
XMgd_p   gd     g     vgh vdd  sg13_lv_pmos w=0.3u l=0.26u ng=1
XMgd_n   gd     g     vneg vneg sg13_lv_nmos w=0.3u l=0.13u ng=1

* ----------------------------------------------------------------------------
* PMOS gate gp, then the PMOS dummy gate gpd after it
* ----------------------------------------------------------------------------
* gp swings from vneg, which adds 0.2 V of drive at the top of the range, to
* vdd. gpd goes to vss in hold, not to vneg: vneg recovers by about 0.1 V over
* 3 us after each hold edge, and the PMOS dummy's gate followed it and took
* 0.4 LSB from vhold.
XMgp_p   gp     g     vdd vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1  $ sharp turn-off edge
XMgp_n   gp     g     vneg vneg sg13_lv_nmos w=0.3u l=0.13u ng=1
XMgpd_p  gpd    gp    vdd vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgpd_n  gpd    gp    vss vss  sg13_lv_nmos w=0.3u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Transmission gate, dummies and hold capacitor
* ----------------------------------------------------------------------------
* At ss, 0 C the gate measures 0.7 kohm at 0 V in, 2.4 kohm at 0.3 V and
* 5.6 kohm at 0.5 V, where the NMOS alone is 28 kohm. The NMOS uses 0.15 um
* fingers of L = 0.15 um, which conduct more per um than wide ones. A longer
* NMOS dummy tunnels far more gate current into vhold (20 pA a finger at
* L = 0.2 um against 5 pA, ff, 85 C, 0.05 V held), so L stays at 0.15 um.
* The PMOS n-well is at vdd. Its hold-side junctions add about 20 pA per um of
* switch width at ff, 85 C, with the dummy, and the sizes balance that against
* the NMOS leakage toward vin, which is largest at ff, 1.08 V.
XMsw_n   vhold  g     vin   vss sg13_lv_nmos w=0.9u  l=0.15u ng=6  $ vhold on the inner drains
XMdum_n  vhold  gd    vhold vss sg13_lv_nmos w=0.45u l=0.15u ng=3
XMsw_p   vhold  gp    vin   vdd sg13_lv_pmos w=2.5u  l=0.2u  ng=2  $ vhold on the shared drain
XMdum_p  vhold  gpd   vhold vdd sg13_lv_pmos w=1.25u l=0.2u  ng=1
XChold   vhold  vss   cap_cmim w=32u l=32u                       $ 1.5 pF, kT/C 52 uV

* ----------------------------------------------------------------------------
* Balance switch, vdac follows vin while tracking
* ----------------------------------------------------------------------------
* It is opened after the track switch, from g through two inverters, so that
* its channel charge goes to vin and vdac and never reaches vhold.
XMbp_p   bp     g     vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMbp_n   bp     g     vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMbn_p   bn     bp    vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMbn_n   bn     bp    vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMbal_n  vin    bn    vdac vss sg13_lv_nmos w=2u l=0.13u ng=1    $ settles the 5 pF array inside 23 clocks
XMbal_p  vin    bp    vdac vdd sg13_lv_pmos w=2u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cwire_vhold vhold vss 10f                                        $ estimate, 135 um Metal2
Cwire_g     g     vss 2.6f                                       $ estimate, 30 um Metal1
Cwire_gd    gd    vss 1.3f                                       $ estimate, 15 um Metal1
Cwire_gp    gp    vss 1.7f                                       $ estimate, 20 um Metal1
Cwire_gpd   gpd   vss 1.3f                                       $ estimate, 15 um Metal1
Cwire_vneg  vneg  vss 4.4f                                       $ estimate, 60 um Metal2
Cwire_vgh   vgh   vss 2.9f                                       $ estimate, 40 um Metal2
Cwire_pump  pump  vss 1.5f                                       $ estimate, 20 um Metal2
Cwire_q     q     vss 1.5f                                       $ estimate, 20 um Metal2
Cwire_px    px    vss 0.9f                                       $ estimate, 10 um Metal1
Cwire_py    py    vss 0.9f                                       $ estimate, 10 um Metal1

.ends th
