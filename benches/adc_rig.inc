* ============================================================================
* adc_rig.inc  -  Steady supplies and clock of whole-ADC decks
* ============================================================================
* A deck that includes this sets the sources vin_s, rst_s and mode_s, and reads
* the result from code and valid.

.include $ROOT/benches/adc_dut.inc

* supplies and clock
* Rising clock edges fall at 125 ns + k*250 ns.
Vvdd  vdd_s  0 {vdd}
Vvref vref_s 0 {vref}
Vclk  clk_s  0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
