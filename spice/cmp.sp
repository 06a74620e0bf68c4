* ============================================================================
* cmp.sp  -  Preamplifier, StrongARM latch and SR output
* ============================================================================

.subckt cmp inp inn lclk rst bias_en boost dout vdd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* tail reference, one branch, always on
XMPB   pbias pbias vdd vdd sg13_lv_pmos w=1u  l=0.5u ng=1       ; unit finger of the tail
XRB    pbias vss   vss rhigh        w=0.5u l=26u b=15          ; 1.4 Mohm, 0.57 uA at tt

* ----------------------------------------------------------------------------
* Tail switches
* ----------------------------------------------------------------------------
* The switches sit between vdd and the tail sources, so pbias and the tail
* wells stay put while the tail is off, and the weakly inverted tail takes
* little gate charge at turn-on. A switch on the tail gate would instead
* recharge the whole tail gate from the 0.57 uA reference at every turn-on.
* enb = not bias_en
XMVP   enb    bias_en vdd vdd sg13_lv_pmos w=0.3u l=0.5u  ng=1
XMVN   enb    bias_en vss vss sg13_lv_nmos w=0.3u l=1u    ng=1

* boostb = nand(bias_en, boost), boost_on = not boostb
XMGP1  boostb bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMGP2  boostb boost   vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMGN1  boostb bias_en bx  vss sg13_lv_nmos w=0.3u l=1u    ng=1
XMGN2  bx     boost   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHP   boost_on boostb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMHN   boost_on boostb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* switches
* Their gates fall through long pull-downs (XMVN, XMGN1), so that the tail
* current ramps up over a few ns rather than in one step.
XMSW   ts     enb     vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5   ; about 2 mV drop at ss
XMSB   tsb    boostb  vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12  ; about 2 mV drop at ss

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------
* tail, 18 units, and 49 more with boost
* The units are 1 um by 0.5 um. Units of 2 um by 1 um gave pbias so much gate
* that the kick of each vdac step through the tails' Cgd had not settled at
* the strobe.
XMPT   cs    pbias ts  vdd sg13_lv_pmos w=18u l=0.5u ng=18      ; 10 uA at tt
XMPTB  cs    pbias tsb vdd sg13_lv_pmos w=49u l=0.5u ng=49      ; 26 uA at tt

* input pair, n-well on the common source
* The area sets the flicker noise and the width the tail headroom at 0.5 V
* input with boost at ss. The pair is no wider, because each device puts
* 8.8 fF of Cgd on vdac and its gate-to-well charge kicks vhold at every vdac
* step.
XMP1   outn  inp   cs  cs  sg13_lv_pmos w=24u l=0.3u ng=12
XMP2   outp  inn   cs  cs  sg13_lv_pmos w=24u l=0.3u ng=12

* neutralisation of the vhold side
* XMP1's gate-drain overlap, about 8.8 fF, carries the output swing onto vhold
* while the residual is large. A capacitor of the same value from the other
* output cancels it: th_kick at 0.5 V, 8 LSB of residual at the last decision,
* 0.35 -> 0.20 LSB at typ. The vdac side is left as it is, because its kick is
* part of the level that the dac bench measures, and neutralising it too gave
* 0.26 LSB. outn carries an equal capacitor to vss, so both outputs see the
* same load.
XCN1   outp  inp   cap_cmim w=2.4u l=2.4u                       ; 9.0 fF at typ
XCN2   outn  vss   cap_cmim w=2.4u l=2.4u

* diode loads
XMD1   outn  outn  vss vss sg13_lv_nmos w=36u l=1.5u ng=12      ; weak inversion, gates are the output load
XMD2   outp  outp  vss vss sg13_lv_nmos w=36u l=1.5u ng=12

* current sinks gated by the opposite output
XMX1   outn  outp  vss vss sg13_lv_nmos w=32.4u l=1.5u ng=12    ; 0.9 of the diode
XMX2   outp  outn  vss vss sg13_lv_nmos w=32.4u l=1.5u ng=12

* boost load
* The boost current runs through the same loads, so the gain stays and the
* pole moves out. These capacitors bring it back, which lowers the white
* noise. The outputs sit below 0.3 V, too low for extra current sinks that
* would raise the gain instead. The capacitors are grounded while they are
* off, because floating plates left the operating point to the transient
* fallback.
XMC1   outn  boost_on cbn vss sg13_lv_nmos w=2u  l=0.13u ng=2
XMC2   outp  boost_on cbp vss sg13_lv_nmos w=2u  l=0.13u ng=2
XMK1   cbn   boostb   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMK2   cbp   boostb   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XCB1   cbn   vss   cap_cmim w=16u l=16u                         ; 390 fF
XCB2   cbp   vss   cap_cmim w=16u l=16u

* ----------------------------------------------------------------------------
* Output equalizer
* ----------------------------------------------------------------------------
* The outputs are shorted while vdac is reset and until it has settled to the
* new level, because the reset drives the preamplifier hard to one side and
* the cross-coupled load recovers slowly. The device is symmetric, so its
* channel charge moves only the common mode.
XMEQ   outn  eq    outp vss sg13_lv_nmos w=1u   l=0.13u ng=1

* rst inverted, fast and slow
XMIP   released rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMIN   released rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDP   settled  rst vdd vdd sg13_lv_pmos w=0.3u l=16u   ng=1     ; starved pull-up, 75 ns at ss
XMDN   settled  rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XCD    settled  vss cap_cmim w=5.5u l=5.5u                        ; 46 fF

* eq = rst or delayed rst
XMEP1  eq    released vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMEP2  eq    settled  vdd vdd sg13_lv_pmos w=0.3u l=1u    ng=1     ; long, limits the current on the slow edge
XMEN1  eq    released eqx vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMEN2  eqx   settled  vss vss sg13_lv_nmos w=0.3u l=1u    ng=1

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* clock inverter
XMCP   lclkb lclk  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMCN   lclkb lclk  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* tail and input pair
XMLT   lt    lclkb vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=2     ; strong, so that the decision regenerates fast
XMLI1  dp    outn  lt  vdd sg13_lv_pmos w=8u   l=0.13u ng=8     ; wide for gm/I
XMLI2  dn    outp  lt  vdd sg13_lv_pmos w=8u   l=0.13u ng=8

* integrating capacitors
* The integration charge, and so the latch noise, is set by these capacitors.
* A current-limited tail gave the same noise with less capacitance, but its
* slow regeneration stopped the simulator with a collapsed time step in about
* one run of five.
XCDP   dp    vss   cap_cmim w=18u l=18u                         ; 490 fF
XCDN   dn    vss   cap_cmim w=18u l=18u

* cross-coupled pairs
XMLP1  latp  latn  dp  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XMLP2  latn  latp  dn  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XMLN1  latp  latn  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMLN2  latn  latp  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* The latch sides carry 25 fF of their own. Without
* it the charge on dp and dn slews them so fast at turn-on that the decision
* followed the time step of the simulation, at reltol 1e-4 and 0.12 mV input.
XCLP   latp  vss   cap_cmim w=4u l=4u                           ; 25 fF
XCLN   latn  vss   cap_cmim w=4u l=4u

* reset to ground
XMR1   dp    lclkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR2   dn    lclkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR3   latp  lclkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR4   latn  lclkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ----------------------------------------------------------------------------
* SR latch and output
* ----------------------------------------------------------------------------
* Equal inverters buffer the latch sides. Driving the SR gates directly gave
* latp and latn a load that depended on the last result, and the latch then
* toggled at every decision.
XMSP   setb  latp  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMSN   setb  latp  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTP   rstb  latn  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMTN   rstb  latn  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* q = nand(setb, qb)
XMQP1  q     setb  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMQP2  q     qb    vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMQN1  q     setb  qx  vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMQN2  qx    qb    vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* qb = nand(rstb, q)
XMBP1  qb    rstb  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMBP2  qb    q     vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMBN1  qb    rstb  qbx vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMBN2  qbx   q     vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* output buffer
XMOP   dout  qb    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMON   dout  qb    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cwire_outp  outp  vss 1.5f     $ estimate, 20 um Metal2 to the latch and the boost load
Cwire_outn  outn  vss 1.5f     $ estimate, 20 um Metal2 to the latch and the boost load
Cwire_dp    dp    vss 1.1f     $ estimate, 15 um Metal2
Cwire_dn    dn    vss 1.1f     $ estimate, 15 um Metal2
Cwire_lclk  lclk  vss 0.9f     $ estimate, 10 um Metal1

.ends cmp
