* ============================================================================
* adc_dut.inc  -  Converter and co-simulated logic of whole-ADC decks
* ============================================================================
* A deck that includes this drives vdd_s, vref_s, clk_s, vin_s, rst_s, mode1_s
* and mode0_s, and reads the result from code (or code12) and valid.

.include $ROOT/spice/spidra.sp
.include $ROOT/benches/ctrl.inc

* source impedances
Rdd   vdd_s  vdd   10
* The rail carries decoupling, as every supply of the die does. With device
* capacitance alone behind the source resistor, a Newton iterate on the supply
* node became NaN at a latch decision of the comparator bench, ngspice retried
* every shorter step from that iterate, and the time step collapsed.
* With the comparator's tail and the track switch's drivers switching at clock
* edges, 1 pF let the supply bounce enough that runs stopped at the isolated
* well's diode of th now and then. 10 pF, a small share of a die rail's
* decoupling, let the two stopped decks that were tried through, but later
* runs still stopped there.
Cdd   vdd    0     10p
Rref  vref_s vref  10
Rclk  clk_s  clk   200
Rin   vin_s  vin   10k
Rrst  rst_s  rst_n 200
Rmode1 mode1_s mode1 200
Rmode0 mode0_s mode0 200

* converter and its logic
Xadc  vin vref vdd 0 clk track share clear cmp_en bias_en boost w4 w3 w2 w1 w0 dout spidra
Xctrl clk rst_n mode1 mode0 dout track share clear cmp_en bias_en boost w4 w3 w2 w1 w0
+     d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vdd 0 ctrl

* data read out as a 10-bit number from d11 to d2, a 5-bit code k reads as 32k
Bcode code 0 v = 512*u(v(d11)-vdd/2) + 256*u(v(d10)-vdd/2) + 128*u(v(d9)-vdd/2)
+ + 64*u(v(d8)-vdd/2) + 32*u(v(d7)-vdd/2) + 16*u(v(d6)-vdd/2) + 8*u(v(d5)-vdd/2)
+ + 4*u(v(d4)-vdd/2) + 2*u(v(d3)-vdd/2) + u(v(d2)-vdd/2)

* the whole word as a 12-bit number, for 12-bit conversions
Bcode12 code12 0 v = 4*v(code) + 2*u(v(d1)-vdd/2) + u(v(d0)-vdd/2)
