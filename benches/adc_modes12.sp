Spidra adc_modes12: 12-bit mode changes, over-range and reset
* ============================================================================
* adc_modes12.sp  -  Whole ADC through changes into and out of 12-bit mode,
*                    12-bit over-range and a reset in a 12-bit frame
* ============================================================================
* The 5-bit and 10-bit modes, their changes, over-range and reset are in
* adc_modes.

.include $ROOT/benches/adc_rig.inc
.param vdd=1.2 vref=0.5
.param lsb='vref/1024'

* frame timing
* Rising clock edges fall at 125 ns + k*250 ns. Frame 0 starts at the third edge
* after rst_n is released and is 10-bit; it converts an input at the last
* transition. Frames 1 to 4 are 12-bit, 5-bit, 12-bit and 10-bit, and each
* change of mode comes with a full-scale step of the input, which arrives just
* after the last strobe of the frame before. Frame 5 is 12-bit and is cut by a
* reset 12.025 us after it starts, in the middle of its search, and frame 6,
* 12-bit, starts at the third edge after the release. In a 12-bit frame the
* last trial is strobed when clock 95 falls.
.param t10=16u t5=4u t12=24u t0=875n tck=250n
.param ts1='t0+t10' ts2='ts1+t12' ts3='ts2+t5' ts4='ts3+t12' ts5='ts4+t10'
.param trst='ts5+12.025u' trel='trst+0.55u' ts6='trel+0.675u'

* reset at start and in the middle of frame 5
Vrst  rst_s  0 pwl(0 0 300n 0 301n {vdd} {trst} {vdd} {trst+1n} 0 {trel} 0 {trel+1n} {vdd})

* mode, 10-bit in frame 0, then 12-bit, 5-bit, 12-bit, 10-bit and 12-bit; each
* change comes during the frame before
Vmode1 mode1_s 0 pwl(0 0
+ {ts1-4u} 0     {ts1-4u+1n} {vdd}
+ {ts2-4u} {vdd} {ts2-4u+1n} 0
+ {ts3-2u} 0     {ts3-2u+1n} {vdd}
+ {ts4-4u} {vdd} {ts4-4u+1n} 0
+ {ts5-4u} 0     {ts5-4u+1n} {vdd})
Vmode0 mode0_s 0 pwl(0 {vdd}
+ {ts1-4u} {vdd} {ts1-4u+1n} 0
+ {ts4-4u} 0     {ts4-4u+1n} {vdd}
+ {ts5-4u} {vdd} {ts5-4u+1n} 0)

* input
* 1023 LSB (10-bit) in frame 0, then -20 mV, 0.52 V, 20 mV and 0.52 V, 0.25 V in
* the frame that the reset cuts, and 0.52 V from the reset on.
Vin vin_s 0 pwl(0 {1023.0*lsb}
+ {ts1-100n} {1023.0*lsb} {ts1-99n} -20m
+ {ts2-100n} -20m         {ts2-99n} 0.52
+ {ts3-100n} 0.52         {ts3-99n} 20m
+ {ts4-100n} 20m          {ts4-99n} 0.52
+ {ts5-100n} 0.52         {ts5-99n} 0.25
+ {trst}     0.25         {trst+1n} 0.52)

.param tstop='ts6+t12+500n'
.csparam tck={tck} lsb={lsb} tstop={tstop} ts3={ts3} ts6={ts6} t12={t12} trst={trst} vdd={vdd}

.control
save v(code) v(code12) v(valid) v(vin_s) v(xadc.vhold) v(xadc.vdac)
* Every node starts at 0 V with the supplies, so the run skips the operating
* point, as in adc_modes.
tran 5n $&tstop uic

* results, read while valid falls and data still holds
meas tran data_top     find v(code)   when v(valid)=0.5 fall=1
meas tran data12_below find v(code12) when v(valid)=0.5 fall=2
meas tran data_above2  find v(code)   when v(valid)=0.5 fall=3
meas tran data12_20mv  find v(code12) when v(valid)=0.5 fall=4
meas tran data_above3  find v(code)   when v(valid)=0.5 fall=5
meas tran data12_above find v(code12) when v(valid)=0.5 fall=6

* valid must stay low from the reset until frame 6 ends
let valid_end = ts6 + t12 - 10e-9
meas tran valid_in_reset max v(valid) from=$&trst to=$&valid_end

* The 10-bit line cannot judge a 12-bit code: at fast the held value drifts
* for twice as long in a 12-bit conversion, and the 12-bit code of 20 mV read
* 7 LSB above the 10-bit line's. A 12-bit result counts as wrong when the held
* value at its last strobe lies more than 1.5 LSB (12-bit) from the level that
* trial compared, the level of c|1, so the search did not end at the held
* value's code. adc12 judges the 12-bit codes on their own endpoint line. An
* over-range result and a 5-bit or 10-bit result after a 12-bit frame count as
* wrong unless they are exact. Frame 0 converts an input at the last
* transition, whose code may be 1022 or 1023, and is not counted.
let strobe12 = ts3 + 95 * tck + 124e-9
meas tran hold12_20mv find v(xadc.vhold) at=$&strobe12
meas tran dac12_20mv  find v(xadc.vdac)  at=$&strobe12
let residue12_lsb = (hold12_20mv - dac12_20mv) / (lsb / 4)
let wrong_codes_12bit = (abs(data12_below - 0) gt 0.5) + (abs(residue12_lsb) gt 1.5)
let wrong_codes_12bit = wrong_codes_12bit + (abs(data_above2 - 992) gt 0.5) + (abs(data_above3 - 1023) gt 0.5)
let wrong_codes_12bit = wrong_codes_12bit + (abs(data12_above - 4095) gt 0.5) + (valid_in_reset gt vdd / 2)

print data_top data12_below data_above2 data12_20mv residue12_lsb data_above3
print data12_above valid_in_reset
print wrong_codes_12bit
.endc
.end
