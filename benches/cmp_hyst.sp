cmp_hyst: preamplifier hysteresis with its outputs released, both tail settings
* ============================================================================
* cmp_hyst.sp  -  Preamplifier trip points, slow ramp up and down
* ============================================================================

.include $ROOT/spice/cmp.sp

.param span = 50m
.param ramp = 500u

* ----------------------------------------------------------------------------
* Supply and clocks
* ----------------------------------------------------------------------------
* rst low keeps the equalizer open, lclk low keeps the latch in reset
Vsupply  vsupply 0 {vdd}
Rsupply0 vsupply vdd0 10
Rsupply1 vsupply vdd1 10
* The rail carries decoupling, as every supply of the die does. With device
* capacitance alone behind the source resistor, a Newton iterate on the supply
* node became NaN at a latch decision of the comparator bench, ngspice retried
* every shorter step from that iterate, and the time step collapsed.
* Each comparator has its own rail, because the latched preamplifier of a
* faulty load stalled the run on a shared one.
Cdd0     vdd0 0 1p
Cdd1     vdd1 0 1p
Vclock   clock 0 0
Rclock   clock lclk 200
Vreset   reset 0 0
Rreset   reset rst  200

* tail on, boost low on the first comparator and high on the second
Venable  enable 0 {vdd}
Renable  enable bias_en 200
Vlow     low    0 0
Rlow     low    boost_low  200
Vhigh    high   0 {vdd}
Rhigh    high   boost_high 200

* ----------------------------------------------------------------------------
* Differential ramp at 0.25 V common mode
* ----------------------------------------------------------------------------
* The ramp takes 500 us each way over +-25 mV, 0.1 mV per us, so a
* preamplifier pole of 50 ns shifts each trip point by 5 uV (0.01 LSB).
Vhold    hold 0 pwl(0 {0.25-span/4}  {ramp} {0.25+span/4}  {2*ramp} {0.25-span/4})
Vdac     dac  0 pwl(0 {0.25+span/4}  {ramp} {0.25-span/4}  {2*ramp} {0.25+span/4})

Rhold0   hold inp0 10k
Chold0   inp0 0    1p
Rdac0    dac  inn0 2k
Cdac0    inn0 0    4.8p
Xcmp0    inp0 inn0 lclk rst bias_en boost_low dout0 vdd0 0 cmp

Rhold1   hold inp1 10k
Chold1   inp1 0    1p
Rdac1    dac  inn1 2k
Cdac1    inn1 0    4.8p
Xcmp1    inp1 inn1 lclk rst bias_en boost_high dout1 vdd1 0 cmp

* ----------------------------------------------------------------------------
* Trip points
* ----------------------------------------------------------------------------
.control
save v(inp0) v(inn0) v(xcmp0.outp) v(xcmp0.outn) v(inp1) v(inn1) v(xcmp1.outp) v(xcmp1.outn)
* The step is held to 0.5 us. At 1 us a preamplifier that latches (the planted
* fault of exchanged loads) stopped one mismatch run with a collapsed step at
* its flip, once the vhold side was neutralised.
tran 100n 1000u 0 0.5u

* A crossing that is missing, as on a preamplifier latched to one side, has
* no value, and the run stops at its first use.
foreach unit 0 1
  let input{$unit}  = v(inp{$unit}) - v(inn{$unit})
  let output{$unit} = v(xcmp{$unit}.outp) - v(xcmp{$unit}.outn)
  unlet t_up t_down
  meas tran t_up   when output{$unit}=0 rise=1 to=500u
  meas tran t_down when output{$unit}=0 fall=1 from=500u
  meas tran trip_up{$unit}   find input{$unit} at=$&t_up
  meas tran trip_down{$unit} find input{$unit} at=$&t_down
end

let trip_up_mv     = 1e3 * trip_up0
let trip_down_mv   = 1e3 * trip_down0
let offset_mv      = (trip_up_mv + trip_down_mv) / 2
let trip_up_boost_mv   = 1e3 * trip_up1
let trip_down_boost_mv = 1e3 * trip_down1
let offset_boost_mv    = (trip_up_boost_mv + trip_down_boost_mv) / 2
let hysteresis_low_lsb   = (trip_up0 - trip_down0) / (0.5/1024)
let hysteresis_boost_lsb = (trip_up1 - trip_down1) / (0.5/1024)
let hysteresis_lsb = hysteresis_low_lsb
if hysteresis_boost_lsb gt hysteresis_lsb
  let hysteresis_lsb = hysteresis_boost_lsb
end
print trip_up_mv trip_down_mv offset_mv
print trip_up_boost_mv trip_down_boost_mv offset_boost_mv
print hysteresis_low_lsb hysteresis_boost_lsb
print hysteresis_lsb
.endc

.end
