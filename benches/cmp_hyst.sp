cmp_hyst: preamplifier hysteresis with its outputs released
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
Rsupply  vsupply vdd 10
* The rail carries decoupling, as every supply of the die does. With device
* capacitance alone behind the source resistor, a Newton iterate on the supply
* node became NaN at a latch decision of the comparator bench, ngspice retried
* every shorter step from that iterate, and the time step collapsed.
Cdd      vdd 0 1p
Vclock   clock 0 0
Rclock   clock lclk 200
Vreset   reset 0 0
Rreset   reset rst  200

* ----------------------------------------------------------------------------
* Differential ramp at 0.25 V common mode
* ----------------------------------------------------------------------------
* The ramp takes 500 us each way over +-25 mV, 0.1 mV per us, so a
* preamplifier pole of 50 ns shifts each trip point by 5 uV (0.01 LSB).
Vhold    hold 0 pwl(0 {0.25-span/4}  {ramp} {0.25+span/4}  {2*ramp} {0.25-span/4})
Rhold    hold inp 10k
Chold    inp  0   1p
Vdac     dac  0 pwl(0 {0.25+span/4}  {ramp} {0.25-span/4}  {2*ramp} {0.25+span/4})
Rdac     dac  inn 2k
Cdac     inn  0   4.8p
Xcmp     inp inn lclk rst dout vdd 0 cmp

* ----------------------------------------------------------------------------
* Trip points
* ----------------------------------------------------------------------------
.control
save v(inp) v(inn) v(xcmp.outp) v(xcmp.outn)
tran 100n 1000u 0 1u

let input  = v(inp) - v(inn)
let output = v(xcmp.outp) - v(xcmp.outn)

* A crossing that is missing, as on a preamplifier latched to one side, has
* no value, and the run stops at its first use.
meas tran t_up   when output=0 rise=1 to=500u
meas tran t_down when output=0 fall=1 from=500u
meas tran trip_up   find input at=$&t_up
meas tran trip_down find input at=$&t_down

let trip_up_mv     = 1e3 * trip_up
let trip_down_mv   = 1e3 * trip_down
let offset_mv      = (trip_up_mv + trip_down_mv) / 2
let hysteresis_lsb = (trip_up - trip_down) / (0.5/1024)
print trip_up_mv trip_down_mv offset_mv
print hysteresis_lsb
.endc

.end
