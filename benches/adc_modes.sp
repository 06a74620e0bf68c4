Spidra adc_modes: 5-bit and 10-bit modes, mode changes, over-range and reset
* ============================================================================
* adc_modes.sp  -  Whole ADC through the 5-bit and 10-bit modes, over-range
*                  and reset
* ============================================================================
* The changes into and out of 12-bit mode are in adc_modes12, so that neither
* deck runs for much more than 100 us of circuit time.

.include $ROOT/benches/adc_rig.inc
.param vdd=1.2 vref=0.5
.param lsb='vref/1024' lsb5='vref/32'

* frame timing
* Rising clock edges fall at 125 ns + k*250 ns. Frame 0 starts at the third edge
* after rst_n is released and is 10-bit. Frames 1 to 3 are 5-bit, 4 and 5 are
* 10-bit, frame 5 is cut by a reset, and frame 6 starts at the third edge after
* the release. Frames 7 and 8 convert inputs next to the first and last
* transitions, which place the converter's own endpoint line.
.param t10=16u t5=4u t0=875n tck=250n
.param ts1='t0+t10' ts4='ts1+3*t5' ts5='ts4+t10'
.param trst=51.9u trel=52.45u ts6=53.125u

* reset at start and in the middle of frame 5
Vrst  rst_s  0 pwl(0 0 300n 0 301n {vdd} {trst} {vdd} {trst+1n} 0 {trel} 0 {trel+1n} {vdd})

* mode, 10-bit to 5-bit inside frame 0, 5-bit to 10-bit inside frame 3
Vmode1 mode1_s 0 0
Vmode0 mode0_s 0 pwl(0 {vdd} {t0+8u} {vdd} {t0+8.001u} 0
+ {ts1+2*t5+2u} 0 {ts1+2*t5+2.001u} {vdd})

* input
* 300 in 10-bit mode, then 5-bit conversions below 0 V, above Vref and at code 31.
* Frame 4 tracks a full-scale step down to code 20 that starts with its track
* window, frame 6 converts 511 after the reset, and frames 7 and 8 the ends.
Vin vin_s 0 pwl(0 {300.5*lsb}
+ {t0+10u}      {300.5*lsb}  {t0+10.001u}      -20m
+ {ts1+2.5u}    -20m         {ts1+2.501u}      0.52
+ {ts1+t5+2.5u} 0.52         {ts1+t5+2.501u}   {31.5*lsb5}
+ {ts4+10n}     {31.5*lsb5}  {ts4+11n}         {20.5*lsb}
+ {ts4+10u}     {20.5*lsb}   {ts4+10.001u}     {511.5*lsb}
+ {ts6+10u}     {511.5*lsb}  {ts6+10.001u}     {1.0*lsb}
+ {ts6+t10+10u} {1.0*lsb}    {ts6+t10+10.001u} {1023.0*lsb})

.param tstop='ts6+3*t10+500n'
.csparam ts6={ts6} t10={t10} tck={tck} lsb={lsb} trst={trst} tstop={tstop} vdd={vdd}

.control
save v(code) v(valid) v(vin_s) v(xadc.vhold) v(xadc.vdac)
* Every node starts at 0 V with the supplies, so the run skips the operating
* point. ngspice reached that point only through its transient fallback, as the
* hold-gate rail and Ct float behind capacitors and junctions in a dead circuit.
tran 5n $&tstop uic

* results, read while valid falls and data still holds
meas tran data_300   find v(code) when v(valid)=0.5 fall=1
meas tran data_below find v(code) when v(valid)=0.5 fall=2
meas tran data_above find v(code) when v(valid)=0.5 fall=3
meas tran data_top   find v(code) when v(valid)=0.5 fall=4
meas tran data_20    find v(code) when v(valid)=0.5 fall=5
meas tran data_511   find v(code) when v(valid)=0.5 fall=6

* valid must stay low from the reset until frame 6 ends
let valid_end = ts6 + t10 - 10e-9
meas tran valid_in_reset max v(valid) from=$&trst to=$&valid_end

* line through the ends, from frames 7 and 8
let frame_low  = ts6 + t10
let frame_high = ts6 + 2 * t10
let fall_low   = 7
let fall_high  = 8
let result       = v(code)
let sample_clock = 23
let strobe_clock = 63
.include $ROOT/benches/endpoints.ctl

* A 10-bit result counts as wrong more than 1 LSB from its code on the endpoint
* line, as the code rows allow, and a 5-bit result unless it is exact.
let line_300 = m_low + floor((300.5 * lsb - edge_low) / step_v)
let line_20  = m_low + floor((20.5  * lsb - edge_low) / step_v)
let line_511 = m_low + floor((511.5 * lsb - edge_low) / step_v)
let wrong_codes = (abs(data_300 - line_300) gt 1.5) + (abs(data_20 - line_20) gt 1.5)
let wrong_codes = wrong_codes + (abs(data_511 - line_511) gt 1.5)
let wrong_codes = wrong_codes + (abs(data_below - 0) gt 0.5) + (abs(data_above - 992) gt 0.5)
let wrong_codes = wrong_codes + (abs(data_top - 992) gt 0.5) + (valid_in_reset gt vdd / 2)

print data_300 line_300 data_20 line_20 data_511 line_511
print data_below data_above data_top valid_in_reset gain_error_pct
print wrong_codes
.endc
.end
