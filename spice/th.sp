* ============================================================================
* th.sp  -  Track-and-hold with balance switch and low-leak gate
* ============================================================================

.subckt th vin vhold vdac track clk vdd vss

* ----------------------------------------------------------------------------
* Pump clocks
* ----------------------------------------------------------------------------
XMkick_p kick   clk   vdd vdd sg13_lv_pmos w=0.3u  l=1u    ng=1   $ slow kick edge, a sharp one stalled the simulator
XMkick_n kick   clk   vss vss sg13_lv_nmos w=0.15u l=1u    ng=1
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
XCstore  vneg   vss   cap_cmim w=10u l=10u                       $ 150 fF, vneg stays below -0.07 V through the hold edge
XMkeep   vss    vss   vneg vss sg13_lv_pmos w=0.15u l=0.13u ng=1 $ bounds vneg from above at power-up

* The NMOS devices whose sources switch to vneg sit in one isolated p-well tied
* to vneg, with its n-isolation at vdd. Their n+ junctions then face vneg, not
* the substrate, and the well junction is reversed by vdd - vneg.
Xiso     vneg   vdd   vss  isolbox w=8u l=6u                    $ six small devices and a well tie

* ----------------------------------------------------------------------------
* Dummy gate rail vgh = (1 - k) vdd
* ----------------------------------------------------------------------------
* The dummy is on through the whole conversion, and with vdd on its gate its
* tunnelling current charged vhold by 0.5 LSB at ff, 85 C. Its gate is driven
* to vgh in hold, which cuts that current by 3.5, and the 0.07 fC it no longer
* takes brings the pedestal close to zero.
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
* Track switch, dummy and hold capacitor
* ----------------------------------------------------------------------------
* The switch itself sets the input time constant. At ss, 0 C and 0.5 V in it
* is about 130 kohm against the 10 kohm source, tau about 185 ns.
XMsw_n   vhold  g     vin   vss sg13_lv_nmos w=0.3u  l=0.13u ng=2 $ two 0.15 um fingers, vhold on the shared drain
XMdum_n  vhold  gd    vhold vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ one finger of the switch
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

* estimated wire load
Cwire_vhold vhold vss 10f                                        $ estimate, hold node route

.ends th
