Spidra adc_startup: first conversions after power-up
* ============================================================================
* adc_startup.sp  -  Whole ADC from a dead supply and clock
* ============================================================================

.include $ROOT/benches/adc_dut.inc
.param vdd=1.2 vref=0.5
.param lsb='vref/1024' lsb5='vref/32' lsb12='vref/4096'
.param tramp=2u tck=250n

* ----------------------------------------------------------------------------
* Supplies, clock and reset
* ----------------------------------------------------------------------------
* vdd, vref and the clock's swing rise together from 0 V. rst_n is tied to the
* supply, so the logic leaves reset as soon as it reads the supply as high, and
* frame 0 starts three clock edges later, at 1.625 us.
Vvdd  vdd_s  0 pwl(0 0 {tramp} {vdd})
Vvref vref_s 0 pwl(0 0 {tramp} {vref})
Vtick tick   0 pulse(0 1 125n 1n 1n 124n 250n)
Bclk  clk_s  0 v = v(tick) * v(vdd_s)
Vrst  rst_s  vdd_s 0

* ----------------------------------------------------------------------------
* Mode and input
* ----------------------------------------------------------------------------
* Frame 0 is 10-bit and converts code 200. The mode falls during frame 0, so
* frame 1 is 5-bit and converts code 21. It rises again during frame 1, and
* frames 2 and 3 convert inputs next to the first and last transitions, which
* place the converter's own endpoint line. Frame 4, the first 12-bit frame
* after power-up, converts code 800 (12-bit). Each input arrives during the
* conversion before.
.param f0=1.625u f1='f0+16u' f2='f1+4u' f3='f2+16u' f4='f3+16u'
Vmode1 mode1_s 0 pwl(0 0 {f4-4u} 0 {f4-4u+1n} {vdd})
Vmode0 mode0_s 0 pwl(0 0 {tramp} {vdd} 9u {vdd} 9.001u 0 {f1+2u} 0 {f1+2.001u} {vdd}
+ {f4-4u} {vdd} {f4-4u+1n} 0)
Vin   vin_s  0 pwl(0 {200.5*lsb} 12u {200.5*lsb} 12.001u {21.5*lsb5}
+ {f1+2.5u} {21.5*lsb5} {f1+2.501u} {1.0*lsb}
+ {f2+10u}  {1.0*lsb}   {f2+10.001u} {1023.0*lsb}
+ {f4-100n} {1023.0*lsb} {f4-99n}    {800.5*lsb12})

.param tstop='f4+24u+500n'
.csparam f2={f2} f3={f3} f4={f4} tck={tck} lsb={lsb} tstop={tstop}

.control
save v(code) v(code12) v(valid) v(vin_s) v(xadc.vhold) v(xadc.vdac)
* Every node starts at 0 V with the supplies, so the run skips the operating
* point. ngspice reached that point only through its transient fallback, as the
* hold-gate rail and Ct float behind capacitors and junctions in a dead circuit.
tran 5n $&tstop uic

* results, read while valid falls and data still holds
meas tran first_10bit find v(code)   when v(valid)=0.5 fall=1
meas tran first_5bit  find v(code)   when v(valid)=0.5 fall=2
meas tran first_12bit find v(code12) when v(valid)=0.5 fall=5

* line through the ends, from frames 2 and 3
let frame_low  = f2
let frame_high = f3
let fall_low   = 3
let fall_high  = 4
let result       = v(code)
let sample_clock = 23
let strobe_clock = 63
.include $ROOT/benches/endpoints.ctl

* A 10-bit result counts as wrong more than 1 LSB from its code on the endpoint
* line, as the code rows allow, and a 5-bit result unless it is exact.
let line_200 = m_low + floor((200.5 * lsb - edge_low) / step_v)
let wrong_conversions = (abs(first_10bit - line_200) gt 1.5) + (abs(first_5bit - 21 * 32) gt 0.5)

* The 12-bit result counts as wrong when the held value at its last strobe lies
* more than 1.5 LSB (12-bit) from the level that trial compared, the level of
* c|1, as in adc_modes. The 10-bit line cannot judge a 12-bit code, whose hold
* drifts for twice as long.
let strobe12 = f4 + 95 * tck + 124e-9
meas tran hold12_800 find v(xadc.vhold) at=$&strobe12
meas tran dac12_800  find v(xadc.vdac)  at=$&strobe12
let residue12_lsb = (hold12_800 - dac12_800) / (lsb / 4)
let wrong_conversions_12bit = abs(residue12_lsb) gt 1.5

print first_10bit line_200 first_5bit first_12bit residue12_lsb gain_error_pct
print wrong_conversions wrong_conversions_12bit
.endc
.end
