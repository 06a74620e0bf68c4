Spidra adc_power: analog power of each block in 10-bit conversion
* ============================================================================
* adc_power.sp  -  Whole ADC, supply power by block
* ============================================================================
* The blocks of the analog top are placed here one by one, each fed from the
* supply through its own 10 ohm and 1 pF, and the current of each is read from
* the drop on its resistor. The wiring is that of spice/spidra.sp. One shared
* rail with 0 V sense sources into the blocks stalled at 19.6 us, with a NaN
* iterate on that rail.

.include $ROOT/spice/th.sp
.include $ROOT/spice/nol.sp
.include $ROOT/spice/dac_drv.sp
.include $ROOT/spice/dac_core.sp
.include $ROOT/spice/cmp.sp
.include $ROOT/spice/routes.sp
.include $ROOT/benches/ctrl.inc
.param vdd=1.2 vref=0.5
.param tframe=16u t0=875n t1='t0+4u'
.param tstop='t1+3*tframe'
.csparam t1={t1} tframe={tframe} tstop={tstop}

* ----------------------------------------------------------------------------
* Supplies, clock and controls
* ----------------------------------------------------------------------------
Vvdd  vdd_s  0 pwl(0 0 100n {vdd})
Rdd_th  vdd_s vdd_th  10
Cdd_th  vdd_th  0     1p
Rdd_nol vdd_s vdd_nol 10
Cdd_nol vdd_nol 0     1p
Rdd_drv vdd_s vdd_drv 10
Cdd_drv vdd_drv 0     1p
Rdd_cmp vdd_s vdd_cmp 10
Cdd_cmp vdd_cmp 0     1p
* the logic's bridges read their levels from this rail and draw nothing from it
Rdd_log vdd_s vdd     10
Cdd_log vdd     0     1p
Vvref vref_s 0 pwl(0 0 100n {vref})
Rref  vref_s vref  10
Vclk  clk_s  0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
Rclk  clk_s  clk   200
Vrst  rst_s  0 pwl(0 0 300n 0 301n {vdd})
Rrst  rst_s  rst_n 200
Vmode1 mode1_s 0 0
Vmode0 mode0_s 0 pwl(0 0 {t0+2u} 0 {t0+2.001u} {vdd})
Rmode1 mode1_s mode1 200
Rmode0 mode0_s mode0 200

* a slow ramp over the range, so that the words change from frame to frame
Vin   vin_s  0 pwl(0 0.1 {tstop} 0.4)
Rin   vin_s  vin   10k

* ----------------------------------------------------------------------------
* Converter, block by block
* ----------------------------------------------------------------------------
Xth   vin vhold vdac track clk vdd_th 0 th
Xnol  share clear cmp_en clk vdd_nol 0 rst s1 s2 en lclk nol
Xdrv  w4 w3 w2 w1 w0 en vref vdd_drv 0 bp4 bp3 bp2 bp1 bp0 dac_drv
Xcore bp4 bp3 bp2 bp1 bp0 vdac rst s1 s2 0 dac_core
Xcmp  vhold vdac lclk rst bias_en boost dout vdd_cmp 0 cmp
Xroutes vdac vhold bp4 bp3 bp2 bp1 bp0 s1 s2 rst en lclk dout 0 routes
Cwire_clk clk 0 100f

Xctrl clk rst_n mode1 mode0 dout track share clear cmp_en bias_en boost w4 w3 w2 w1 w0
+     d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vdd 0 ctrl

* ----------------------------------------------------------------------------
* Power over the second and third 10-bit frames
* ----------------------------------------------------------------------------
.control
save v(vdd_s) v(vdd_th) v(vdd_nol) v(vdd_drv) v(vdd_cmp) v(vref_s) v(vref)
tran 5n $&tstop

let tp1 = t1 + tframe
let tp2 = t1 + 3 * tframe
let p_th  = (v(vdd_s) - v(vdd_th)) / 10 * v(vdd_th)
let p_nol = (v(vdd_s) - v(vdd_nol)) / 10 * v(vdd_nol)
let p_drv = (v(vdd_s) - v(vdd_drv)) / 10 * v(vdd_drv) + (v(vref_s) - v(vref)) / 10 * v(vref)
let p_cmp = (v(vdd_s) - v(vdd_cmp)) / 10 * v(vdd_cmp)
let p_all = p_th + p_nol + p_drv + p_cmp
meas tran th_power_avg  avg p_th  from=$&tp1 to=$&tp2
meas tran nol_power_avg avg p_nol from=$&tp1 to=$&tp2
meas tran drv_power_avg avg p_drv from=$&tp1 to=$&tp2
meas tran cmp_power_avg avg p_cmp from=$&tp1 to=$&tp2
meas tran all_power_avg avg p_all from=$&tp1 to=$&tp2
let th_power_uw  = 1e6 * th_power_avg
let nol_power_uw = 1e6 * nol_power_avg
let drv_power_uw = 1e6 * drv_power_avg
let cmp_power_uw = 1e6 * cmp_power_avg
let analog_power_uw = 1e6 * all_power_avg
print th_power_uw nol_power_uw drv_power_uw cmp_power_uw analog_power_uw
.endc
.end
