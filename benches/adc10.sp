Spidra adc10: 10-bit codes at the carries and analog power
* ============================================================================
* adc10.sp  -  Whole ADC, 10-bit codes and analog power
* ============================================================================

.include $ROOT/benches/adc_rig.inc
.param vdd=1.2 vref=0.5
.param lsb='vref/1024'

* frame timing
* Rising clock edges fall at 125 ns + k*250 ns. rst_n is released at 300 ns, the
* reset synchronizer takes two edges, and frame 0 starts at the edge at 875 ns.
* Frame 0 is a 5-bit frame that lets the hold-gate rail settle, and the 10-bit
* frames 1 to 6 start at t1. In a 10-bit frame the last trial is strobed when
* clock 63 falls.
.param tframe=16u t0=875n t1='t0+4u' tck=250n
.param tstop='t1+6*tframe+500n'
.csparam t1={t1} tframe={tframe} tck={tck} lsb={lsb} tstop={tstop}

* controls
Vrst  rst_s  0 pwl(0 0 300n 0 301n {vdd})
Vmode1 mode1_s 0 0
Vmode0 mode0_s 0 pwl(0 0 {t0+2u} 0 {t0+2.001u} {vdd})

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* Frames 1 and 2 convert inputs next to the first and last transitions, and
* frames 3 to 6 the centres of 31, 32, 511 and 512 on the converter's own
* endpoint line. The bench holds gain at 1 and shift at 0 until frame 2 is done,
* then sets both from the measured ends. Each later level arrives during the
* conversion before, so the track window sees a full step. The input drops to
* 0 V just after the last sample, to show hold leakage. adc10_raw converts the
* same four codes at their ideal centres.
Vgain gain  0 dc 1
Vshift shift 0 dc 0
Vcode centre 0 pwl(0 {1.0*lsb}
+ {t1+0*tframe+10u} {1.0*lsb}    {t1+0*tframe+10.001u} {1023.0*lsb}
+ {t1+1*tframe+10u} {1023.0*lsb} {t1+1*tframe+10.001u} {31.5*lsb}
+ {t1+2*tframe+10u} {31.5*lsb}   {t1+2*tframe+10.001u} {32.5*lsb}
+ {t1+3*tframe+10u} {32.5*lsb}   {t1+3*tframe+10.001u} {511.5*lsb}
+ {t1+4*tframe+10u} {511.5*lsb}  {t1+4*tframe+10.001u} {512.5*lsb}
+ {t1+5*tframe+6.05u} {512.5*lsb} {t1+5*tframe+6.051u} 0)
Bin vin_s 0 v = v(centre)*v(gain) + v(shift)

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
.control
save v(code) v(valid) i(vvdd) i(vvref) v(vdd_s) v(vref_s) v(vin_s) v(xadc.vhold) v(xadc.vdac)

* run until frame 2's result has been read out in the first clock of frame 3
let tpause = t1 + 2 * tframe + 300e-9
stop when time > $&tpause
tran 5n $&tstop uic

* line through the ends, from frames 1 and 2
let frame_low  = t1
let frame_high = t1 + tframe
let fall_low   = 2
let fall_high  = 3
let result       = v(code)
let sample_clock = 23
let strobe_clock = 63
.include $ROOT/benches/endpoints.ctl

* centres on the line for frames 3 to 6
alter vgain  dc = line_gain
alter vshift dc = line_shift
delete all
resume

* codes on the endpoint line
meas tran code_31  find v(code) when v(valid)=0.5 fall=4
meas tran code_32  find v(code) when v(valid)=0.5 fall=5
meas tran code_511 find v(code) when v(valid)=0.5 fall=6
meas tran code_512 find v(code) when v(valid)=0.5 fall=7

let code_error_lsb = max(max(abs(code_31 - 31), abs(code_32 - 32)), max(abs(code_511 - 511), abs(code_512 - 512)))

* analog power over the four frames on the line
let tp1 = t1 + 2 * tframe
let tp2 = t1 + 6 * tframe
meas tran idd  avg i(vvdd)  from=$&tp1 to=$&tp2
meas tran iref avg i(vvref) from=$&tp1 to=$&tp2
meas tran vsupply avg v(vdd_s)  from=$&tp1 to=$&tp2
meas tran vrefsrc avg v(vref_s) from=$&tp1 to=$&tp2
let analog_power_uw = -(idd * vsupply + iref * vrefsrc) * 1e6

print code_low code_high m_low m_high first_edge_lsb gain_error_pct
print code_31 code_32 code_511 code_512 code_error_lsb
print analog_power_uw
.endc
.end
