Spidra dac: two-step levels at the 5-bit carries with comparator load
* ============================================================================
* dac.sp  -  Carry DNL of the two-step DAC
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
* 1023 and 16 in that order. bias_en is high in step B, as in conversion. share and cmp_en follow the rising edge by 3 ns,
* w and clear the falling edge. The bench starts in reset, because vdac has
* no DC path with SRST open and the operating point fails at ss, 0 C.
Vclk   clk_s    0 pulse(0 {vdd} 0 1n 1n 124n 250n)
Vshare share_s  0 pulse(0 {vdd} 503n 1n 1n 249n 500n)
Vclear clear_s  0 pulse({vdd} 0 628n 1n 1n 499n 1000n)
Vcmpen cmp_en_s 0 pulse(0 {vdd} 1003n 1n 1n 249n 1000n)
Vbias  bias_s   0 pulse(0 {vdd} 753n 1n 1n 499n 1000n)

* words: LSB word at 1000i+378 ns, MSB word at 1000i+878 ns
Vw4 w4_s 0 pwl(0 0 1378n 0 1379n {vdd} 1878n {vdd} 1879n 0 3378n 0 3379n {vdd}
+              3878n {vdd} 3879n 0 4878n 0 4879n {vdd} 6878n {vdd} 6879n 0)
Vw3 w3_s 0 pwl(0 0 1378n 0 1379n {vdd} 1878n {vdd} 1879n 0 3378n 0 3379n {vdd}
+              4378n {vdd} 4379n 0 5378n 0 5379n {vdd} 6378n {vdd} 6379n 0)
Vw2 w2_s 0 pwl(0 0 1378n 0 1379n {vdd} 1878n {vdd} 1879n 0 3378n 0 3379n {vdd}
+              4378n {vdd} 4379n 0 5378n 0 5379n {vdd} 6378n {vdd} 6379n 0)
Vw1 w1_s 0 pwl(0 0 1378n 0 1379n {vdd} 1878n {vdd} 1879n 0 3378n 0 3379n {vdd}
+              4378n {vdd} 4379n 0 5378n 0 5379n {vdd} 6378n {vdd} 6379n 0)
Vw0 w0_s 0 pwl(0 0 1378n 0 1379n {vdd} 1878n {vdd} 1879n 0 2878n 0 2879n {vdd}
+              4378n {vdd} 4379n 0 5378n 0 5379n {vdd} 6378n {vdd} 6379n 0)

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

* estimated clock route load, as on the analog top
Cwire_clk clk 0 100f

* ----------------------------------------------------------------------------
* DAC path and comparator load
* ----------------------------------------------------------------------------
Xnol  share clear cmp_en clk vdd 0 rst s1 s2 en lclk nol
Xdrv  w4 w3 w2 w1 w0 en vref vdd 0 bp4 bp3 bp2 bp1 bp0 dac_drv
Xcore bp4 bp3 bp2 bp1 bp0 vdac rst s1 s2 0 dac_core
Xcmp  inp vdac lclk rst bias_en 0 dout vdd 0 cmp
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

* ----------------------------------------------------------------------------
* Levels at the strobe, falling clock edge of each step B share clock
* ----------------------------------------------------------------------------
.save v(vdac) v(dout) i(vunit) i(vgroup0) i(vgroup1) i(vgroup2) i(vgroup3) i(vgroup4)
.tran 1n 7.15u 0 2n

.meas tran v0    find v(vdac) at=1125n
.meas tran v31   find v(vdac) at=2125n
.meas tran v32   find v(vdac) at=3125n
.meas tran v511  find v(vdac) at=4125n
.meas tran v512  find v(vdac) at=5125n
.meas tran v1023 find v(vdac) at=6125n

* endpoint fit
.meas tran lsb_uv         param='(v1023-v0)/1023*1e6'
.meas tran dnl_31_32      param='(v32-v31)/(v1023-v0)*1023-1'
.meas tran dnl_511_512    param='(v512-v511)/(v1023-v0)*1023-1'
.meas tran carry_dnl_lsb  param='max(abs(dnl_31_32),abs(dnl_511_512))'
.meas tran offset_lsb     param='v0/(vref/1024)'
.meas tran gain_error_lsb param='(v512-vref/2)/(vref/1024)'

* effective top-plate and held parasitics, from V = Vref/(32+p)*(MSB + LSB*(1+q)/(32+p)),
* taken from codes 0, 31 and 32, where the comparator stays on one side as it does in
* conversion between reset and decision
.meas tran p_est param='vref/(v32-v0)-32'
.meas tran q_est param='(v31-v0)/31*(32+p_est)*(32+p_est)/vref-1'

* The same ratios as the model defines them: the total from the cleared step of
* code 16 and the 16C group with its wiring, p without the groups' wiring to
* vdac, and q - c from the share of code 16's first level that step B keeps.
.meas tran first0   find v(vdac) at=625n
.meas tran first16  find v(vdac) at=6625n
.meas tran second16 find v(vdac) at=7125n
.meas tran unit_f   avg par('abs(i(vunit))/1e6') from=200n to=500n
.meas tran group0_f avg par('abs(i(vgroup0))/1e6') from=200n to=500n
.meas tran group1_f avg par('abs(i(vgroup1))/1e6') from=200n to=500n
.meas tran group2_f avg par('abs(i(vgroup2))/1e6') from=200n to=500n
.meas tran group3_f avg par('abs(i(vgroup3))/1e6') from=200n to=500n
.meas tran group4_f avg par('abs(i(vgroup4))/1e6') from=200n to=500n
.meas tran total_f  param='vref*group4_f/(first16-first0)'
.meas tran held_ratio param='(second16-v0)/(first16-first0)'
.meas tran p_model  param='total_f/unit_f-1-(group0_f+group1_f+group2_f+group3_f+group4_f)/unit_f'
.meas tran q_minus_c_model param='held_ratio*total_f/unit_f-1'
.end
