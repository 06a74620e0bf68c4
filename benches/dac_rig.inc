* ============================================================================
* dac_rig.inc  -  DAC path, comparator load and step sequence
* ============================================================================

.include $ROOT/spice/nol.sp
.include $ROOT/spice/dac_drv.sp
.include $ROOT/spice/dac_core.sp
.include $ROOT/spice/cmp.sp
.include $ROOT/spice/routes.sp
.param vdd=1.2 vref=0.5
.param vinp=0.25

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vdd    vdd_s  0 {vdd}
Rdd    vdd_s  vdd 10
* The rail carries decoupling, as every supply of the die does. With device
* capacitance alone behind the source resistor, a Newton iterate on the supply
* node became NaN at a latch decision of the comparator bench, ngspice retried
* every shorter step from that iterate, and the time step collapsed.
Cdd    vdd    0 1p
Vref   vref_s 0 {vref}
Rref   vref_s vref 10
Vinp   inp_s  0 {vinp}
Rinp   inp_s  inp 10k

* ----------------------------------------------------------------------------
* Control inputs
* ----------------------------------------------------------------------------
* One reset clock, then per code a step A (clock 4i+1 reset, 4i+2 share)
* and a compared step B (4i+3 reset, 4i+4 share), codes 0, 31, 32, 511, 512,
* 1023 and 16 in that order. The 12-bit levels 0, 127, 128, 2047, 2048 and
* 4095 follow from clock 29 as in a 12-bit trial, six clocks each: the word
* {F, 000} with Ct cleared, then L and M with Ct shared. bias_en is high in
* every compared step, and boost with it in the 12-bit steps. share and
* cmp_en follow the rising edge by 3 ns, w and clear the falling edge. The
* bench starts in reset, because vdac has no DC path with SRST open and the
* operating point fails at ss, 0 C.
Vclk   clk_s    0 pulse(0 {vdd} 0 1n 1n 124n 250n)
Vshare share_s  0 pulse(0 {vdd} 503n 1n 1n 249n 500n)
Vclear clear_s  0 pwl(0n {vdd} 628n {vdd} 629n 0 1128n 0 1129n {vdd} 1628n {vdd} 1629n 0
+                     2128n 0 2129n {vdd} 2628n {vdd} 2629n 0 3128n 0 3129n {vdd}
+                     3628n {vdd} 3629n 0 4128n 0 4129n {vdd} 4628n {vdd} 4629n 0 5128n 0
+                     5129n {vdd} 5628n {vdd} 5629n 0 6128n 0 6129n {vdd} 6628n {vdd}
+                     6629n 0 7128n 0 7129n {vdd} 7628n {vdd} 7629n 0 8628n 0 8629n {vdd}
+                     9128n {vdd} 9129n 0 10128n 0 10129n {vdd} 10628n {vdd} 10629n 0
+                     11628n 0 11629n {vdd} 12128n {vdd} 12129n 0 13128n 0 13129n {vdd}
+                     13628n {vdd} 13629n 0 14628n 0 14629n {vdd} 15128n {vdd} 15129n 0
+                     16128n 0 16129n {vdd})
Vcmpen cmp_en_s 0 pwl(0n 0 1003n 0 1004n {vdd} 1253n {vdd} 1254n 0 2003n 0 2004n {vdd}
+                     2253n {vdd} 2254n 0 3003n 0 3004n {vdd} 3253n {vdd} 3254n 0 4003n 0
+                     4004n {vdd} 4253n {vdd} 4254n 0 5003n 0 5004n {vdd} 5253n {vdd}
+                     5254n 0 6003n 0 6004n {vdd} 6253n {vdd} 6254n 0 7003n 0 7004n {vdd}
+                     7253n {vdd} 7254n 0 8503n 0 8504n {vdd} 8753n {vdd} 8754n 0 10003n 0
+                     10004n {vdd} 10253n {vdd} 10254n 0 11503n 0 11504n {vdd} 11753n {vdd}
+                     11754n 0 13003n 0 13004n {vdd} 13253n {vdd} 13254n 0 14503n 0
+                     14504n {vdd} 14753n {vdd} 14754n 0 16003n 0 16004n {vdd} 16253n {vdd}
+                     16254n 0)
Vbias  bias_s   0 pwl(0n 0 753n 0 754n {vdd} 1253n {vdd} 1254n 0 1753n 0 1754n {vdd}
+                     2253n {vdd} 2254n 0 2753n 0 2754n {vdd} 3253n {vdd} 3254n 0 3753n 0
+                     3754n {vdd} 4253n {vdd} 4254n 0 4753n 0 4754n {vdd} 5253n {vdd}
+                     5254n 0 5753n 0 5754n {vdd} 6253n {vdd} 6254n 0 6753n 0 6754n {vdd}
+                     7253n {vdd} 7254n 0 8253n 0 8254n {vdd} 8753n {vdd} 8754n 0 9753n 0
+                     9754n {vdd} 10253n {vdd} 10254n 0 11253n 0 11254n {vdd} 11753n {vdd}
+                     11754n 0 12753n 0 12754n {vdd} 13253n {vdd} 13254n 0 14253n 0
+                     14254n {vdd} 14753n {vdd} 14754n 0 15753n 0 15754n {vdd} 16253n {vdd}
+                     16254n 0)
Vboost boost_s  0 pwl(0n 0 8253n 0 8254n {vdd} 8753n {vdd} 8754n 0 9753n 0 9754n {vdd}
+                     10253n {vdd} 10254n 0 11253n 0 11254n {vdd} 11753n {vdd} 11754n 0
+                     12753n 0 12754n {vdd} 13253n {vdd} 13254n 0 14253n 0 14254n {vdd}
+                     14753n {vdd} 14754n 0 15753n 0 15754n {vdd} 16253n {vdd} 16254n 0)
* words: 10-bit LSB word at 1000i+378 ns and MSB word at 1000i+878 ns, then
* the 12-bit F, L and M words at 7378 + 1500k, 7878 + 1500k and 8378 + 1500k ns
Vw4 w4_s 0 pwl(0 0 1378n 0 1379n {vdd} 1878n {vdd} 1879n 0 3378n 0 3379n {vdd}
+              3878n {vdd} 3879n 0 4878n 0 4879n {vdd} 6878n {vdd} 6879n 0
+              8878n 0 8879n {vdd} 9878n {vdd} 9879n 0 11878n 0 11879n {vdd}
+              12878n {vdd} 12879n 0 14378n 0 14379n {vdd} 16378n {vdd} 16379n 0)
Vw3 w3_s 0 pwl(0 0 1378n 0 1379n {vdd} 1878n {vdd} 1879n 0 3378n 0 3379n {vdd}
+              4378n {vdd} 4379n 0 5378n 0 5379n {vdd} 6378n {vdd} 6379n 0
+              8878n 0 8879n {vdd} 9878n {vdd} 9879n 0 11878n 0 11879n {vdd}
+              13378n {vdd} 13379n 0 14878n 0 14879n {vdd} 16378n {vdd} 16379n 0)
Vw2 w2_s 0 pwl(0 0 1378n 0 1379n {vdd} 1878n {vdd} 1879n 0 3378n 0 3379n {vdd}
+              4378n {vdd} 4379n 0 5378n 0 5379n {vdd} 6378n {vdd} 6379n 0
+              9378n 0 9379n {vdd} 9878n {vdd} 9879n 0 12378n 0 12379n {vdd}
+              13378n {vdd} 13379n 0 15378n 0 15379n {vdd} 16378n {vdd} 16379n 0)
Vw1 w1_s 0 pwl(0 0 1378n 0 1379n {vdd} 1878n {vdd} 1879n 0 3378n 0 3379n {vdd}
+              4378n {vdd} 4379n 0 5378n 0 5379n {vdd} 6378n {vdd} 6379n 0
+              9378n 0 9379n {vdd} 9878n {vdd} 9879n 0 12378n 0 12379n {vdd}
+              13378n {vdd} 13379n 0 15378n 0 15379n {vdd} 16378n {vdd} 16379n 0)
Vw0 w0_s 0 pwl(0 0 1378n 0 1379n {vdd} 1878n {vdd} 1879n 0 2878n 0 2879n {vdd}
+              4378n {vdd} 4379n 0 5378n 0 5379n {vdd} 6378n {vdd} 6379n 0
+              9378n 0 9379n {vdd} 9878n {vdd} 9879n 0 11378n 0 11379n {vdd}
+              11878n {vdd} 11879n 0 12378n 0 12379n {vdd} 13378n {vdd} 13379n 0
+              15378n 0 15379n {vdd} 16378n {vdd} 16379n 0)

Rclk   clk_s    clk    200
Rshare share_s  share  200
Rclear clear_s  clear  200
Rcmpen cmp_en_s cmp_en 200
Rbias  bias_s   bias_en 200
Rboost boost_s  boost  200
Rw4    w4_s     w4     200
Rw3    w3_s     w3     200
Rw2    w2_s     w2     200
Rw1    w1_s     w1     200
Rw0    w0_s     w0     200

* estimated clock route load, as on the analog top
Cwire_clk clk 0 100f

* ----------------------------------------------------------------------------
* DAC path and comparator load
* ----------------------------------------------------------------------------
Xnol  share clear cmp_en clk vdd 0 rst s1 s2 en lclk nol
Xdrv  w4 w3 w2 w1 w0 en vref vdd 0 bp4 bp3 bp2 bp1 bp0 dac_drv
Xcore bp4 bp3 bp2 bp1 bp0 vdac rst s1 s2 0 dac_core
Xcmp  inp vdac lclk rst bias_en boost dout vdd 0 cmp
Xroutes vdac inp bp4 bp3 bp2 bp1 bp0 s1 s2 rst en lclk dout 0 routes

* ----------------------------------------------------------------------------
* Group and unit capacitance
* ----------------------------------------------------------------------------
* A second core with its plates held at 0 V and its switches open takes a
* 1 V/us ramp on vdac. Each plate source then carries its group's
* capacitance to vdac, wiring included, times 1e6.
Vramp   probe   0 pwl(0 0 100n 0 600n 0.5)
Vgroup4 pbp4    0 0
Vgroup3 pbp3    0 0
Vgroup2 pbp2    0 0
Vgroup1 pbp1    0 0
Vgroup0 pbp0    0 0
Xprobe  pbp4 pbp3 pbp2 pbp1 pbp0 probe 0 0 0 0 dac_core
Vunit   probe   unitside 0
Xunit   unitside 0 cap_cmim w=10u l=10u              $ one unit as drawn

* The S2 gate rail reaches DC only through junctions, and at ss, 0 C the
* operating point went to NaN at its isolated-well diode. The rail starts
* discharged, as after power-up, and the pump takes it down within the
* first reset clocks.
.ic v(xnol.vneg)=0
