* ============================================================================
* nol.sp  -  Non-overlap phases, drive enable and latch clock
* ============================================================================

.subckt nol share clear cmp_en clk vdd vss rst s1 s2 en lclk

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
XMshp   shareb  share   vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XMshn   shareb  share   vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Phase 2 side
* ----------------------------------------------------------------------------
* na = nand(share, rst released)
XMnap1  na      share   vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XMnap2  na      ok1     vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XMnan1  na      share   xna vss sg13_lv_nmos w=1u    l=0.13u ng=1
XMnan2  xna     ok1     vss vss sg13_lv_nmos w=1u    l=0.13u ng=1

* phase 2a tap, then two slow stages to phase 2
XMa1p   ph2a    na      vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XMa1n   ph2a    na      vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMa2p   a2      ph2a    vdd vdd sg13_lv_pmos w=0.3u  l=2u    ng=1   $ delay stage, sets the S1-to-S2 gap
XMa2n   a2      ph2a    vss vss sg13_lv_nmos w=0.15u l=2u    ng=1
XMa3p   ph2     a2      vdd vdd sg13_lv_pmos w=0.3u  l=2u    ng=1   $ delay stage
XMa3n   ph2     a2      vss vss sg13_lv_nmos w=0.15u l=2u    ng=1

* phase 2 released, for the phase 1 side
XMok2p  ok2     ph2     vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMok2n  ok2     ph2     vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Phase 1 side
* ----------------------------------------------------------------------------
* nb = nand(not share, phase 2 released)
XMnbp1  nb      shareb  vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XMnbp2  nb      ok2     vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XMnbn1  nb      shareb  xnb vss sg13_lv_nmos w=1u    l=0.13u ng=1
XMnbn2  xnb     ok2     vss vss sg13_lv_nmos w=1u    l=0.13u ng=1

XMb1p   b1      nb      vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XMb1n   b1      nb      vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMb2p   b2      b1      vdd vdd sg13_lv_pmos w=0.3u  l=2u    ng=1   $ delay stage, sets the S2-to-SRST gap
XMb2n   b2      b1      vss vss sg13_lv_nmos w=0.15u l=2u    ng=1
XMb3p   b3      b2      vdd vdd sg13_lv_pmos w=0.3u  l=2u    ng=1   $ delay stage
XMb3n   b3      b2      vss vss sg13_lv_nmos w=0.15u l=2u    ng=1

* rst driver, inverting twice
XMb4p   b4      b3      vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XMb4n   b4      b3      vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMrstp  rst     b4      vdd vdd sg13_lv_pmos w=2u    l=0.13u ng=1   $ SRST gate and the en chain
XMrstn  rst     b4      vss vss sg13_lv_nmos w=1u    l=0.13u ng=1

* SRST open, taken from rst itself so that phase 2 never starts early
XMok1p  ok1     rst     vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMok1n  ok1     rst     vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Switch gates
* ----------------------------------------------------------------------------
* s1 = ph2a or clear
XMo1p1  o1x     ph2a    vdd vdd sg13_lv_pmos w=2u    l=0.13u ng=1
XMo1p2  o1      clear   o1x vdd sg13_lv_pmos w=2u    l=0.13u ng=1
XMo1n1  o1      ph2a    vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMo1n2  o1      clear   vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMs1p   s1      o1      vdd vdd sg13_lv_pmos w=2u    l=0.13u ng=1   $ S1 gate
XMs1n   s1      o1      vss vss sg13_lv_nmos w=1u    l=0.13u ng=1

* s2 = ph2 or clear
XMo2p1  o2x     ph2     vdd vdd sg13_lv_pmos w=2u    l=0.13u ng=1
XMo2p2  o2      clear   o2x vdd sg13_lv_pmos w=2u    l=0.13u ng=1
XMo2n1  o2      ph2     vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMo2n2  o2      clear   vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMs2p   s2on    o2      vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XMs2n   s2on    o2      vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* S2 gate below vss while Ct is held
* ----------------------------------------------------------------------------
* S2 sees up to 0.48 V for a whole reset clock while Ct holds its charge,
* and at ff, 85 C an off NMOS with its gate at the source leaks about 1 nA
* per um. Its gate goes to vneg, about -0.15 V while Ct is held, which cuts
* that by more than a decade. The level shifter and the output inverter work
* between vdd and vneg, and vdd - vneg stays below 1.18 vdd.
XMlsap  sa      s2on    vdd vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
XMlsbp  sb      o2      vdd vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1   $ narrow, it leaks onto vneg while Ct is held
XMlsan  sa      s2on    sax vneg  sg13_lv_nmos w=0.15u l=0.13u ng=1   $ input-gated, little current while sa flips
XMlsan2 sax     sb      vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1   $ short, a long one leaks more at ff
XMlsbn  sb      o2      sbx vneg  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMlsbn2 sbx     sa      vneg vneg sg13_lv_nmos w=0.15u l=0.13u ng=1
XMs2op  s2      sa      vdd vdd   sg13_lv_pmos w=1u    l=0.13u ng=1   $ S2 gate, narrow for the same reason
XMs2on  s2      sa      vneg vneg sg13_lv_nmos w=0.6u  l=0.13u ng=1

* The NMOS devices at vneg sit in an isolated p-well tied to vneg, so that no
* n+ junction below vss faces the substrate. The n-isolation is tied to vss,
* as in th, which reverses the well junction by -vneg alone. With it at vdd
* the dac bench's operating point at ss, 1.08 V, 0 C went to NaN.
Xiso    vneg    vss     vss isolbox w=6u l=5u                         $ five small devices and a well tie

* ----------------------------------------------------------------------------
* S2 gate rail vneg = -k vdd
* ----------------------------------------------------------------------------
* The same switched ratio pump as the hold-gate rail of th, at its ratio
* k = 0.18. Each S2 turn-off puts about 11 fC of the s2 route onto vneg, and
* th's pump size left the S2 gate at only -0.05 V in hold at ff, 85 C, so the
* pump capacitors are twice th's.
XMkickp kick    clk     vdd vdd sg13_lv_pmos w=0.3u  l=2u    ng=1   $ slow kick edge, as th's
XMkickn kick    clk     vss vss sg13_lv_nmos w=0.15u l=2u    ng=1
XMclkbp clkb    clk     vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMclkbn clkb    clk     vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMxp    x       clk     vdd vdd sg13_lv_pmos w=0.3u  l=0.26u ng=1   $ rises ahead of kick, falls slowly
XMxn    x       clk     vss vss sg13_lv_nmos w=0.15u l=1u    ng=1
XMyp    y       clkb    vdd vdd sg13_lv_pmos w=0.3u  l=0.26u ng=1
XMyn    y       clkb    vss vss sg13_lv_nmos w=0.15u l=1u    ng=1

* pump switch gates, kicked below vss, never on together
XCx     px      x       cap_cmim w=3u l=3u
XCy     py      y       cap_cmim w=3u l=3u
XMcx    vss     vss     px  vss sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMcy    vss     vss     py  vss sg13_lv_pmos w=0.3u  l=0.13u ng=1

XCpump  pump    kick    cap_cmim w=5u l=5u                            $ 38 fF
XCdiv   pump    vss     cap_cmim w=10.7u l=10.7u                      $ 173 fF, sets k
XMrst2  vss     py      pump vss sg13_lv_pmos w=0.5u l=0.13u ng=1
XMpass  vneg    px      pump vss sg13_lv_pmos w=0.5u l=0.13u ng=1
XCstore vneg    vss     cap_cmim w=10u l=10u                          $ 150 fF, holds vneg through each S2 turn-off
XMkeep  vss     vss     vneg vss sg13_lv_pmos w=0.15u l=0.13u ng=1    $ bounds vneg from above at power-up

* ----------------------------------------------------------------------------
* Drive enable
* ----------------------------------------------------------------------------
* en follows rst inverted, two slow stages late on both edges
XMe1p   e1      rst     vdd vdd sg13_lv_pmos w=0.3u  l=2u    ng=1   $ delay stage, sets the SRST-to-en gap
XMe1n   e1      rst     vss vss sg13_lv_nmos w=0.15u l=2u    ng=1
XMe2p   e2      e1      vdd vdd sg13_lv_pmos w=0.3u  l=2u    ng=1   $ delay stage
XMe2n   e2      e1      vss vss sg13_lv_nmos w=0.15u l=2u    ng=1
XMenp   en      e2      vdd vdd sg13_lv_pmos w=4u    l=0.13u ng=2   $ ten NAND inputs, about 25 fF
XMenn   en      e2      vss vss sg13_lv_nmos w=2u    l=0.13u ng=1

* ----------------------------------------------------------------------------
* Latch clock
* ----------------------------------------------------------------------------
* lclk = nor(clk, not cmp_en), buffered
XMcep   cmp_enb cmp_en  vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XMcen   cmp_enb cmp_en  vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMlxp1  lxx     clk     vdd vdd sg13_lv_pmos w=2u    l=0.13u ng=1
XMlxp2  lx      cmp_enb lxx vdd sg13_lv_pmos w=2u    l=0.13u ng=1
XMlxn1  lx      clk     vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMlxn2  lx      cmp_enb vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMl1p   l1      lx      vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XMl1n   l1      lx      vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMlcp   lclk    l1      vdd vdd sg13_lv_pmos w=2u    l=0.13u ng=1   $ latch clock inverter of cmp
XMlcn   lclk    l1      vss vss sg13_lv_nmos w=1u    l=0.13u ng=1

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* The block is about 35 x 25 um with the S2 rail. Each output runs from its
* driver to the block's edge, and the routes beyond it are in routes.sp.
Cwire_s1    s1    vss 0.9f     $ estimate, 10 um Metal1
Cwire_s2    s2    vss 0.9f     $ estimate, 10 um Metal1
Cwire_vneg  vneg  vss 1.8f     $ estimate, 20 um Metal1, pump to the shifter and the S2 driver
Cwire_pump  pump  vss 0.9f     $ estimate, 10 um Metal1
Cwire_sa    sa    vss 0.4f     $ estimate, 5 um Metal1
Cwire_sb    sb    vss 0.4f     $ estimate, 5 um Metal1
Cwire_px    px    vss 0.4f     $ estimate, 5 um Metal1
Cwire_py    py    vss 0.4f     $ estimate, 5 um Metal1
Cwire_rst   rst   vss 1.3f     $ estimate, 15 um Metal1, with the ok1 and e1 gates
Cwire_en    en    vss 0.9f     $ estimate, 10 um Metal1
Cwire_lclk  lclk  vss 0.9f     $ estimate, 10 um Metal1

.ends nol
