Spidra th_kick: hold node at each decision, whole ADC
* ============================================================================
* th_kick.sp  -  Hold node at each strobe minus the held value
* ============================================================================

.include $ROOT/benches/adc_rig.inc
.param vdd=1.2 vref=0.5
.param lsb='vref/1024'

* frame timing
* Frame 0 is a 5-bit frame from the rising edge at 875 ns that lets the hold-gate
* rail settle. The 10-bit frames 1 to 3 start at t1 and sample 0 V, 0.25 V and 0.5 V.
* In a frame the sample is taken at clock 23 and trial j is decided in the second
* half of clock 27 + 4j. The held value is read at the end of the sample clock, and
* the hold node as each strobe starts.
.param tframe=16u t0=875n t1='t0+4u' tck=250n
.param f1='t1' f2='t1+tframe' f3='t1+2*tframe'

* controls
Vrst  rst_s  0 pwl(0 0 300n 0 301n {vdd})
Vmode1 mode1_s 0 0
Vmode0 mode0_s 0 pwl(0 0 {t0+2u} 0 {t0+2.001u} {vdd})

* input
Vin vin_s 0 pwl(0 0
+ {t1+0*tframe+10u} 0 {t1+0*tframe+10.001u} 0.25
+ {t1+1*tframe+10u} 0.25 {t1+1*tframe+10.001u} 0.5)

.save v(xadc.vhold)
.tran 5n {t1+3*tframe} uic

* sample of 0 V, each strobe minus the held value in LSB
.meas tran held_0v find v(xadc.vhold) at={f1+24*tck-10n}
.meas tran hold_0v_0 find v(xadc.vhold) at={f1+27*tck+124n}
.meas tran hold_0v_1 find v(xadc.vhold) at={f1+31*tck+124n}
.meas tran hold_0v_2 find v(xadc.vhold) at={f1+35*tck+124n}
.meas tran hold_0v_3 find v(xadc.vhold) at={f1+39*tck+124n}
.meas tran hold_0v_4 find v(xadc.vhold) at={f1+43*tck+124n}
.meas tran hold_0v_5 find v(xadc.vhold) at={f1+47*tck+124n}
.meas tran hold_0v_6 find v(xadc.vhold) at={f1+51*tck+124n}
.meas tran hold_0v_7 find v(xadc.vhold) at={f1+55*tck+124n}
.meas tran hold_0v_8 find v(xadc.vhold) at={f1+59*tck+124n}
.meas tran hold_0v_9 find v(xadc.vhold) at={f1+63*tck+124n}
.meas tran kick_0v_0 param='(hold_0v_0-held_0v)/lsb'
.meas tran kick_0v_1 param='(hold_0v_1-held_0v)/lsb'
.meas tran kick_0v_2 param='(hold_0v_2-held_0v)/lsb'
.meas tran kick_0v_3 param='(hold_0v_3-held_0v)/lsb'
.meas tran kick_0v_4 param='(hold_0v_4-held_0v)/lsb'
.meas tran kick_0v_5 param='(hold_0v_5-held_0v)/lsb'
.meas tran kick_0v_6 param='(hold_0v_6-held_0v)/lsb'
.meas tran kick_0v_7 param='(hold_0v_7-held_0v)/lsb'
.meas tran kick_0v_8 param='(hold_0v_8-held_0v)/lsb'
.meas tran kick_0v_9 param='(hold_0v_9-held_0v)/lsb'

* sample of 0.25 V, each strobe minus the held value in LSB
.meas tran held_250mv find v(xadc.vhold) at={f2+24*tck-10n}
.meas tran hold_250mv_0 find v(xadc.vhold) at={f2+27*tck+124n}
.meas tran hold_250mv_1 find v(xadc.vhold) at={f2+31*tck+124n}
.meas tran hold_250mv_2 find v(xadc.vhold) at={f2+35*tck+124n}
.meas tran hold_250mv_3 find v(xadc.vhold) at={f2+39*tck+124n}
.meas tran hold_250mv_4 find v(xadc.vhold) at={f2+43*tck+124n}
.meas tran hold_250mv_5 find v(xadc.vhold) at={f2+47*tck+124n}
.meas tran hold_250mv_6 find v(xadc.vhold) at={f2+51*tck+124n}
.meas tran hold_250mv_7 find v(xadc.vhold) at={f2+55*tck+124n}
.meas tran hold_250mv_8 find v(xadc.vhold) at={f2+59*tck+124n}
.meas tran hold_250mv_9 find v(xadc.vhold) at={f2+63*tck+124n}
.meas tran kick_250mv_0 param='(hold_250mv_0-held_250mv)/lsb'
.meas tran kick_250mv_1 param='(hold_250mv_1-held_250mv)/lsb'
.meas tran kick_250mv_2 param='(hold_250mv_2-held_250mv)/lsb'
.meas tran kick_250mv_3 param='(hold_250mv_3-held_250mv)/lsb'
.meas tran kick_250mv_4 param='(hold_250mv_4-held_250mv)/lsb'
.meas tran kick_250mv_5 param='(hold_250mv_5-held_250mv)/lsb'
.meas tran kick_250mv_6 param='(hold_250mv_6-held_250mv)/lsb'
.meas tran kick_250mv_7 param='(hold_250mv_7-held_250mv)/lsb'
.meas tran kick_250mv_8 param='(hold_250mv_8-held_250mv)/lsb'
.meas tran kick_250mv_9 param='(hold_250mv_9-held_250mv)/lsb'

* sample of 0.5 V, each strobe minus the held value in LSB
.meas tran held_500mv find v(xadc.vhold) at={f3+24*tck-10n}
.meas tran hold_500mv_0 find v(xadc.vhold) at={f3+27*tck+124n}
.meas tran hold_500mv_1 find v(xadc.vhold) at={f3+31*tck+124n}
.meas tran hold_500mv_2 find v(xadc.vhold) at={f3+35*tck+124n}
.meas tran hold_500mv_3 find v(xadc.vhold) at={f3+39*tck+124n}
.meas tran hold_500mv_4 find v(xadc.vhold) at={f3+43*tck+124n}
.meas tran hold_500mv_5 find v(xadc.vhold) at={f3+47*tck+124n}
.meas tran hold_500mv_6 find v(xadc.vhold) at={f3+51*tck+124n}
.meas tran hold_500mv_7 find v(xadc.vhold) at={f3+55*tck+124n}
.meas tran hold_500mv_8 find v(xadc.vhold) at={f3+59*tck+124n}
.meas tran hold_500mv_9 find v(xadc.vhold) at={f3+63*tck+124n}
.meas tran kick_500mv_0 param='(hold_500mv_0-held_500mv)/lsb'
.meas tran kick_500mv_1 param='(hold_500mv_1-held_500mv)/lsb'
.meas tran kick_500mv_2 param='(hold_500mv_2-held_500mv)/lsb'
.meas tran kick_500mv_3 param='(hold_500mv_3-held_500mv)/lsb'
.meas tran kick_500mv_4 param='(hold_500mv_4-held_500mv)/lsb'
.meas tran kick_500mv_5 param='(hold_500mv_5-held_500mv)/lsb'
.meas tran kick_500mv_6 param='(hold_500mv_6-held_500mv)/lsb'
.meas tran kick_500mv_7 param='(hold_500mv_7-held_500mv)/lsb'
.meas tran kick_500mv_8 param='(hold_500mv_8-held_500mv)/lsb'
.meas tran kick_500mv_9 param='(hold_500mv_9-held_500mv)/lsb'

* The last trial is decided with vdac within about 1 LSB of vhold, and its figure is
* the one that moves a code. Early trials see the pair steered far from balance.
.meas tran last_kick_lsb param='max(max(abs(kick_0v_9), abs(kick_250mv_9)), abs(kick_500mv_9))'
.end
