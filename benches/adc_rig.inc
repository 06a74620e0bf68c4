* ============================================================================
* adc_rig.inc  -  Steady supplies and clock of whole-ADC decks
* ============================================================================
* A deck that includes this sets the sources vin_s, rst_s and mode_s, and reads
* the result from code and valid.

.include $ROOT/benches/adc_dut.inc

* supplies and clock
* The supplies rise from 0 V in the first 100 ns, so that the operating point is
* the trivial one of a dead circuit. The pump nodes of the hold-gate rails reach
* DC only through capacitors and junctions, and at 0 C an operating point with
* the supplies up was singular now and then. Rising clock edges fall at
* 125 ns + k*250 ns.
Vvdd  vdd_s  0 pwl(0 0 100n {vdd})
Vvref vref_s 0 pwl(0 0 100n {vref})
Vclk  clk_s  0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
