Spidra hold_leak: current into vhold from each device on it, ff, 1.32 V, 85 C
* ============================================================================
* hold_leak.sp  -  Leakage budget of the hold node in hold
* ============================================================================
* A DC deck, run by hand and not by the sign-off:
*   SPICE_USERINIT_DIR=<folder with the kit's osdi lines> ngspice -b benches/hold_leak.sp
* The five devices on vhold are copied from spice/th.sp and spice/cmp.sp with
* their sizes, and their gates and wells are held at the levels of the hold
* state at the fast corner: g at vneg, gd at vgh, gp at vdd, gpd at vss. Each
* vhold terminal has its own 0 V source, so the current of each device is
* printed alone, in pA out of vhold. A negative figure is current into vhold, which raises it.
* The comparator's input device is printed with its tail on (common source
* 0.37 V above its gate) and off (0.3 V below).

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.temp 85
.option gmin=1e-15
.param vh=0 vcs=0.37

Vh    h    0 {vh}
Vi    vin  0 0
Vg    g    0 -0.24            $ vneg, -0.18 vdd
Vgd   gd   0 1.08             $ vgh, 0.82 vdd
Vgp   gp   0 1.32
Vgpd  gpd  0 0
Vdd   vdd  0 1.32
Vcs   cs   0 {vh+vcs}
Vout  out  0 0.2              $ preamplifier output

Vswn  h a1 0
Vdn1  h b1 0
Vdn2  h b2 0
Vswp  h c1 0
Vdp1  h d1 0
Vdp2  h d2 0
Vcmp  h e1 0
XMsw_n  a1  g   vin 0   sg13_lv_nmos w=0.9u  l=0.15u ng=6
XMdum_n b1  gd  b2  0   sg13_lv_nmos w=0.45u l=0.15u ng=3
XMsw_p  c1  gp  vin vdd sg13_lv_pmos w=2.5u  l=0.2u  ng=2
XMdum_p d1  gpd d2  vdd sg13_lv_pmos w=1.25u l=0.2u  ng=1
XMP1    out e1  cs  cs  sg13_lv_pmos w=24u   l=0.3u  ng=12

.control
foreach h 0 0.25 0.5
  foreach c 0.37 -0.3
    alterparam vh=$h
    alterparam vcs=$c
    reset
    op
    let swn = 1e12 * i(vswn)
    let dn  = 1e12 * (i(vdn1) + i(vdn2))
    let swp = 1e12 * i(vswp)
    let dp  = 1e12 * (i(vdp1) + i(vdp2))
    let cm  = 1e12 * i(vcmp)
    echo "vhold $h V, common source vhold + $c V, current out of vhold in pA:"
    echo "  track NMOS $&swn  NMOS dummy $&dn  track PMOS $&swp  PMOS dummy $&dp  comparator $&cm"
  end
end
.endc
.end
