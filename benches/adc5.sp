Spidra adc5: 5-bit mode at 250 kS/s across the range
* ============================================================================
* adc5.sp  -  Whole ADC, 16 conversions in 5-bit mode
* ============================================================================

.include $ROOT/benches/adc_rig.inc
.param vdd=1.2 vref=0.5
.param lsb5='vref/32'

* frame timing
* Rising clock edges fall at 125 ns + k*250 ns. rst_n is released at 300 ns, the
* reset synchronizer takes two edges, and frame 0 starts at the edge at 875 ns.
.param tframe=4u t0=875n

* controls
Vrst  rst_s  0 pwl(0 0 300n 0 301n {vdd})
Vmode1 mode1_s 0 0
Vmode0 mode0_s 0 0

* input, code centres alternating low and high after a settling frame
* The codes reach both ends and both sides of the 8, 16 and 24 carries. Each new
* level arrives during the conversion before, so the five-clock track window sees
* the whole step.
Vin vin_s 0 pwl(0 {0.5*lsb5}
+ {t0+1*tframe+2.5u} {0.5*lsb5} {t0+1*tframe+2.501u} {31.5*lsb5}
+ {t0+2*tframe+2.5u} {31.5*lsb5} {t0+2*tframe+2.501u} {7.5*lsb5}
+ {t0+3*tframe+2.5u} {7.5*lsb5} {t0+3*tframe+2.501u} {24.5*lsb5}
+ {t0+4*tframe+2.5u} {24.5*lsb5} {t0+4*tframe+2.501u} {8.5*lsb5}
+ {t0+5*tframe+2.5u} {8.5*lsb5} {t0+5*tframe+2.501u} {23.5*lsb5}
+ {t0+6*tframe+2.5u} {23.5*lsb5} {t0+6*tframe+2.501u} {15.5*lsb5}
+ {t0+7*tframe+2.5u} {15.5*lsb5} {t0+7*tframe+2.501u} {29.5*lsb5}
+ {t0+8*tframe+2.5u} {29.5*lsb5} {t0+8*tframe+2.501u} {2.5*lsb5}
+ {t0+9*tframe+2.5u} {2.5*lsb5} {t0+9*tframe+2.501u} {16.5*lsb5}
+ {t0+10*tframe+2.5u} {16.5*lsb5} {t0+10*tframe+2.501u} {4.5*lsb5}
+ {t0+11*tframe+2.5u} {4.5*lsb5} {t0+11*tframe+2.501u} {27.5*lsb5}
+ {t0+12*tframe+2.5u} {27.5*lsb5} {t0+12*tframe+2.501u} {11.5*lsb5}
+ {t0+13*tframe+2.5u} {11.5*lsb5} {t0+13*tframe+2.501u} {19.5*lsb5}
+ {t0+14*tframe+2.5u} {19.5*lsb5} {t0+14*tframe+2.501u} {1.5*lsb5}
+ {t0+15*tframe+2.5u} {1.5*lsb5} {t0+15*tframe+2.501u} {30.5*lsb5})

.save v(code) v(valid)
.tran 5n {t0+17*tframe+500n} uic

* results, read while valid falls and data still holds
.meas tran code1 find v(code) when v(valid)=0.5 fall=2
.meas tran code2 find v(code) when v(valid)=0.5 fall=3
.meas tran code3 find v(code) when v(valid)=0.5 fall=4
.meas tran code4 find v(code) when v(valid)=0.5 fall=5
.meas tran code5 find v(code) when v(valid)=0.5 fall=6
.meas tran code6 find v(code) when v(valid)=0.5 fall=7
.meas tran code7 find v(code) when v(valid)=0.5 fall=8
.meas tran code8 find v(code) when v(valid)=0.5 fall=9
.meas tran code9 find v(code) when v(valid)=0.5 fall=10
.meas tran code10 find v(code) when v(valid)=0.5 fall=11
.meas tran code11 find v(code) when v(valid)=0.5 fall=12
.meas tran code12 find v(code) when v(valid)=0.5 fall=13
.meas tran code13 find v(code) when v(valid)=0.5 fall=14
.meas tran code14 find v(code) when v(valid)=0.5 fall=15
.meas tran code15 find v(code) when v(valid)=0.5 fall=16
.meas tran code16 find v(code) when v(valid)=0.5 fall=17
.meas tran wrong_codes param='(abs(code1-0) > 0.5 ? 1 : 0)
+ + (abs(code2-992) > 0.5 ? 1 : 0)
+ + (abs(code3-224) > 0.5 ? 1 : 0)
+ + (abs(code4-768) > 0.5 ? 1 : 0)
+ + (abs(code5-256) > 0.5 ? 1 : 0)
+ + (abs(code6-736) > 0.5 ? 1 : 0)
+ + (abs(code7-480) > 0.5 ? 1 : 0)
+ + (abs(code8-928) > 0.5 ? 1 : 0)
+ + (abs(code9-64) > 0.5 ? 1 : 0)
+ + (abs(code10-512) > 0.5 ? 1 : 0)
+ + (abs(code11-128) > 0.5 ? 1 : 0)
+ + (abs(code12-864) > 0.5 ? 1 : 0)
+ + (abs(code13-352) > 0.5 ? 1 : 0)
+ + (abs(code14-608) > 0.5 ? 1 : 0)
+ + (abs(code15-32) > 0.5 ? 1 : 0)
+ + (abs(code16-960) > 0.5 ? 1 : 0)'
.end
