* ============================================================================
* spidra.sp  -  Analog top of the Spidra converter
* ============================================================================

.include th.sp
.include nol.sp
.include dac_drv.sp
.include dac_core.sp
.include cmp.sp
.include routes.sp

.subckt spidra vin vref vdd vss clk track share clear cmp_en bias_en boost w4 w3 w2 w1 w0 dout

* sampling
Xth   vin vhold vdac track clk vdd vss th

* phases
Xnol  share clear cmp_en clk vdd vss rst s1 s2 en lclk nol

* two-step DAC
Xdrv  w4 w3 w2 w1 w0 en vref vdd vss bp4 bp3 bp2 bp1 bp0 dac_drv
Xcore bp4 bp3 bp2 bp1 bp0 vdac rst s1 s2 vss dac_core

* decision
Xcmp  vhold vdac lclk rst bias_en boost dout vdd vss cmp

* routes between the blocks
Xroutes vdac vhold bp4 bp3 bp2 bp1 bp0 s1 s2 rst en lclk dout vss routes

* estimated wire load
* The clock also reaches the logic's clock tree. With the pin left at a few fF
* behind the bench's 200 ohm, ngspice stalled at clock edges now and then.
Cwire_clk clk vss 100f                                        $ estimate, clock route and logic clock pins

.ends spidra
