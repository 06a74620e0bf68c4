Spidra model: two-step DAC levels with comparator load
* ============================================================================
* levels.sp  -  DAC levels for the model's parameters and carries
* ============================================================================
* The model bench adds the word sources, the strobe times and the
* analysis for its list of codes. Each code takes a cleared step (clocks
* 4k+1 and 4k+2) and a shared step (4k+3 and 4k+4), as a 10-bit trial does.

.include $ROOT/spice/routes.sp

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vdd    vdd_s  0 {vdd}
Rdd    vdd_s  vdd 10
Cdd    vdd    0 1p
Vref   vref_s 0 {vref}
Rref   vref_s vref 10
Vinp   inp_s  0 {vref/2}
Rinp   inp_s  inp 10k

* ----------------------------------------------------------------------------
* Clock and phases
* ----------------------------------------------------------------------------
Vclk   clk_s    0 pulse(0 {vdd} 0 1n 1n 124n 250n)
Vshare share_s  0 pulse(0 {vdd} 503n 1n 1n 249n 500n)
Vclear clear_s  0 pulse({vdd} 0 628n 1n 1n 499n 1000n)
Vcmpen cmp_en_s 0 pulse(0 {vdd} 1003n 1n 1n 249n 1000n)
Vbias  bias_s   0 pulse(0 {vdd} 753n 1n 1n 499n 1000n)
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
Xcmp  inp vdac lclk rst bias_en 0 dout vdd 0 cmp
Xroutes vdac inp bp4 bp3 bp2 bp1 bp0 s1 s2 rst en lclk dout 0 routes

.save v(vdac)
