* ============================================================================
* adc_rig.inc  -  Steady supplies and clock of whole-ADC decks
* ============================================================================
* A deck that includes this sets the sources vin_s, rst_s, mode1_s and mode0_s,
* and reads the result from code (or code12) and valid.

.include $ROOT/benches/adc_dut.inc

* supplies and clock
* The supplies rise from 0 V in the first 100 ns, and every deck starts its
* transient from the dead circuit's state, all nodes at 0 V, with uic. The pump
* nodes of the hold-gate rails reach DC only through capacitors and junctions,
* and an operating point, with the supplies up or down, was singular now and
* then. Rising clock edges fall at 125 ns + k*250 ns.
Vvdd  vdd_s  0 pwl(0 0 100n {vdd})
Vvref vref_s 0 pwl(0 0 100n {vref})
Vclk  clk_s  0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
