Spidra adc10_raw: 10-bit codes at the carries against ideal code centres
* ============================================================================
* adc10_raw.sp  -  Whole ADC, 10-bit codes at ideal centres, no endpoint line
* ============================================================================
* adc10 converts the same four codes on the converter's own endpoint line.

.include $ROOT/benches/adc_rig.inc
.param vdd=1.2 vref=0.5
.param lsb='vref/1024'

* frame timing
* Rising clock edges fall at 125 ns + k*250 ns. rst_n is released at 300 ns, the
* reset synchronizer takes two edges, and frame 0 starts at the edge at 875 ns.
* Frame 0 is a 5-bit frame that lets the hold-gate rail settle, and the 10-bit
* frames 1 to 4 start at t1.
.param tframe=16u t0=875n t1='t0+4u'
.param tstop='t1+4*tframe+500n'
.csparam tstop={tstop}

* controls
Vrst  rst_s  0 pwl(0 0 300n 0 301n {vdd})
Vmode1 mode1_s 0 0
Vmode0 mode0_s 0 pwl(0 0 {t0+2u} 0 {t0+2.001u} {vdd})

* input
* Frames 1 to 4 convert the ideal centres of 31, 32, 511 and 512. Each later
* level arrives during the conversion before, so the track window sees a full
* step.
Vin vin_s 0 pwl(0 {31.5*lsb}
+ {t1+0*tframe+10u} {31.5*lsb}   {t1+0*tframe+10.001u} {32.5*lsb}
+ {t1+1*tframe+10u} {32.5*lsb}   {t1+1*tframe+10.001u} {511.5*lsb}
+ {t1+2*tframe+10u} {511.5*lsb}  {t1+2*tframe+10.001u} {512.5*lsb})

.control
save v(code) v(valid)
tran 5n $&tstop uic

* ideal centres, read while valid falls and data still holds
meas tran raw_31  find v(code) when v(valid)=0.5 fall=2
meas tran raw_32  find v(code) when v(valid)=0.5 fall=3
meas tran raw_511 find v(code) when v(valid)=0.5 fall=4
meas tran raw_512 find v(code) when v(valid)=0.5 fall=5

let raw_code_error_lsb = max(max(abs(raw_31 - 31), abs(raw_32 - 32)), max(abs(raw_511 - 511), abs(raw_512 - 512)))

print raw_31 raw_32 raw_511 raw_512 raw_code_error_lsb
.endc
.end
