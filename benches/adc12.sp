Spidra adc12: 12-bit codes on the endpoint line and analog power
* ============================================================================
* adc12.sp  -  Whole ADC, 12-bit codes and analog power
* ============================================================================

.include $ROOT/benches/adc_rig.inc
.param vdd=1.2 vref=0.5
.param lsb='vref/4096'

* frame timing
* Frame 0 is a 5-bit frame from the rising edge at 875 ns that lets the hold-gate
* rail settle, and the 12-bit frames 1 to 6 start at t1. In a 12-bit frame the
* sample is taken in clock 17 and the last trial is strobed when clock 95 falls.
.param tframe=24u t0=875n t1='t0+4u' tck=250n
.param tstop='t1+6*tframe+500n'
.csparam t1={t1} tframe={tframe} tck={tck} lsb={lsb} tstop={tstop}

* controls
Vrst   rst_s   0 pwl(0 0 300n 0 301n {vdd})
Vmode1 mode1_s 0 pwl(0 0 {t0+2u} 0 {t0+2.001u} {vdd})
Vmode0 mode0_s 0 0

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* Frames 1 and 2 convert inputs near the ends of the range, and frames 3 to 6
* the centres of 127, 128, 2047 and 2048 on the line through them. The drawn
* array's levels run about 1 % low, so the upper input stays below the
* converter's top code at every corner, and the last trial of both end frames
* is decided with a small residue. Each level arrives after the last strobe of
* the frame before, so the track window sees a full step and no conversion
* sees the input move. The bench holds gain at 1 and shift at 0 until frame 2
* is read out, then sets both from the measured ends.
Vgain  gain  0 dc 1
Vshift shift 0 dc 0
Vcode  centre 0 pwl(0 {8.5*lsb}
+ {t1+0*tframe+23.9u} {8.5*lsb}    {t1+0*tframe+23.901u} {4030.5*lsb}
+ {t1+1*tframe+23.9u} {4030.5*lsb} {t1+1*tframe+23.901u} {127.5*lsb}
+ {t1+2*tframe+23.9u} {127.5*lsb}  {t1+2*tframe+23.901u} {128.5*lsb}
+ {t1+3*tframe+23.9u} {128.5*lsb}  {t1+3*tframe+23.901u} {2047.5*lsb}
+ {t1+4*tframe+23.9u} {2047.5*lsb} {t1+4*tframe+23.901u} {2048.5*lsb})
Bin vin_s 0 v = v(centre)*v(gain) + v(shift)

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
.control
save v(code12) v(valid) i(vvdd) i(vvref) v(vdd_s) v(vref_s) v(vin_s) v(xadc.vhold) v(xadc.vdac)

* run until frame 2's result has been read out in the first clock of frame 3
let tpause = t1 + 2 * tframe + 300e-9
stop when time > $&tpause
tran 5n $&tstop uic

* line through the ends, from frames 1 and 2
let frame_low    = t1
let frame_high   = t1 + tframe
let fall_low     = 2
let fall_high    = 3
let result       = v(code12)
let sample_clock = 17
let strobe_clock = 95
.include $ROOT/benches/endpoints.ctl

* centres on the line for frames 3 to 6
alter vgain  dc = line_gain
alter vshift dc = line_shift
delete all
resume

* codes on the endpoint line
meas tran code_127  find v(code12) when v(valid)=0.5 fall=4
meas tran code_128  find v(code12) when v(valid)=0.5 fall=5
meas tran code_2047 find v(code12) when v(valid)=0.5 fall=6
meas tran code_2048 find v(code12) when v(valid)=0.5 fall=7

let code_error_lsb = max(max(abs(code_127 - 127), abs(code_128 - 128)), max(abs(code_2047 - 2047), abs(code_2048 - 2048)))

* analog power over the four frames on the line
let tp1 = t1 + 2 * tframe
let tp2 = t1 + 6 * tframe
meas tran idd  avg i(vvdd)  from=$&tp1 to=$&tp2
meas tran iref avg i(vvref) from=$&tp1 to=$&tp2
meas tran vsupply avg v(vdd_s)  from=$&tp1 to=$&tp2
meas tran vrefsrc avg v(vref_s) from=$&tp1 to=$&tp2
let analog_power_uw = -(idd * vsupply + iref * vrefsrc) * 1e6

print code_low code_high m_low m_high first_edge_lsb gain_error_pct
print code_127 code_128 code_2047 code_2048 code_error_lsb
print analog_power_uw
.endc
.end
