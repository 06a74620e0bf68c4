Spidra model: two- and three-step DAC levels with comparator load
* ============================================================================
* levels.sp  -  DAC levels for the model's parameters and carries
* ============================================================================
* The model bench adds the word sources, the strobe times and the
* analysis for its list of codes. With steps=2 each code takes a cleared
* step (clocks 4k+1 and 4k+2) and a shared step (4k+3 and 4k+4), as a
* 10-bit trial does. With steps=3 it takes a cleared step and two shared
* steps (clocks 6k+1 to 6k+6), as a 12-bit trial does, with the tail and
* boost on in the last step only.
*
* The three-step run holds the comparator input at the reference, above
* every level it reads, so that the input pair is steered the same way at
* every strobe. At mid-scale the 16C step of the model's code 2112 ended
* 6 mV above the input, the preamplifier's swing as the pair crossed over
* pulled vdac 0.6 mV lower (typ), and the model counted that as array
* capacitance. The carries read at either input agree within 0.02 LSB.

.include $ROOT/spice/routes.sp
.param steps=2

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vdd    vdd_s  0 {vdd}
Rdd    vdd_s  vdd 10
Cdd    vdd    0 1p
Vref   vref_s 0 {vref}
Rref   vref_s vref 10
.if (steps == 3)
Vinp   inp_s  0 {vref}
.else
Vinp   inp_s  0 {vref/2}
.endif
Rinp   inp_s  inp 10k

* ----------------------------------------------------------------------------
* Clock and phases
* ----------------------------------------------------------------------------
Vclk   clk_s    0 pulse(0 {vdd} 0 1n 1n 124n 250n)
Vshare share_s  0 pulse(0 {vdd} 503n 1n 1n 249n 500n)
.if (steps == 3)
Vclear clear_s  0 pulse({vdd} 0 628n 1n 1n 999n 1500n)
Vcmpen cmp_en_s 0 pulse(0 {vdd} 1503n 1n 1n 249n 1500n)
Vbias  bias_s   0 pulse(0 {vdd} 1253n 1n 1n 499n 1500n)
Vboost boost_s  0 pulse(0 {vdd} 1253n 1n 1n 499n 1500n)
Rboost boost_s  boost  200
.else
Vclear clear_s  0 pulse({vdd} 0 628n 1n 1n 499n 1000n)
Vcmpen cmp_en_s 0 pulse(0 {vdd} 1003n 1n 1n 249n 1000n)
Vbias  bias_s   0 pulse(0 {vdd} 753n 1n 1n 499n 1000n)
.endif
Rclk   clk_s    clk    200
Rshare share_s  share  200
Rclear clear_s  clear  200
Rcmpen cmp_en_s cmp_en 200
Rbias  bias_s   bias_en 200
Rw4    w4_s     w4     200
Rw3    w3_s     w3     200
Rw2    w2_s     w2     200
Rw1    w1_s     w1     200
Rw0    w0_s     w0     200
Cwire_clk clk 0 100f

* ----------------------------------------------------------------------------
* DAC path and comparator load
* ----------------------------------------------------------------------------
Xnol  share clear cmp_en clk vdd 0 rst s1 s2 en lclk nol
Xdrv  w4 w3 w2 w1 w0 en vref vdd 0 bp4 bp3 bp2 bp1 bp0 dac_drv
Xcore bp4 bp3 bp2 bp1 bp0 vdac rst s1 s2 0 dac_core
.if (steps == 3)
Xcmp  inp vdac lclk rst bias_en boost dout vdd 0 cmp
.else
Xcmp  inp vdac lclk rst bias_en 0 dout vdd 0 cmp
.endif
Xroutes vdac inp bp4 bp3 bp2 bp1 bp0 s1 s2 rst en lclk dout 0 routes

.save v(vdac)
