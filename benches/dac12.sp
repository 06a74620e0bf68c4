Spidra dac12: step ratios and three-step carries with comparator load
* ============================================================================
* dac12.sp  -  Step ratios and carry DNL of the three-step DAC
* ============================================================================

.include $ROOT/benches/dac_rig.inc

* ----------------------------------------------------------------------------
* Levels at the strobe, falling clock edge of each compared share clock
* ----------------------------------------------------------------------------
* The two-step codes of the dac bench run first, so that the three-step
* levels follow the same history.
.save v(vdac) v(vdd) v(s2) v(xnol.vneg)
.save i(vunit) i(vgroup0) i(vgroup1) i(vgroup2) i(vgroup3) i(vgroup4)
.tran 1n 16.15u 0 2n

* ----------------------------------------------------------------------------
* Step ratios
* ----------------------------------------------------------------------------
* The same ratios as the model defines them: the total from the cleared step of
* code 16 and the 16C group with its wiring, p without the groups' wiring to
* vdac, and q - c from the share of code 16's first level that step B keeps.
.meas tran v0       find v(vdac) at=1125n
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

* ----------------------------------------------------------------------------
* 12-bit carries from three-step levels
* ----------------------------------------------------------------------------
.meas tran v12_0    find v(vdac) at=8625n
.meas tran v12_127  find v(vdac) at=10125n
.meas tran v12_128  find v(vdac) at=11625n
.meas tran v12_2047 find v(vdac) at=13125n
.meas tran v12_2048 find v(vdac) at=14625n
.meas tran v12_4095 find v(vdac) at=16125n

* endpoint fit, in 12-bit LSB
.meas tran dnl_127_128         param='(v12_128-v12_127)/(v12_4095-v12_0)*4095-1'
.meas tran dnl_2047_2048       param='(v12_2048-v12_2047)/(v12_4095-v12_0)*4095-1'
.meas tran carry_dnl_12bit_lsb param='max(abs(dnl_127_128),abs(dnl_2047_2048))'

* ----------------------------------------------------------------------------
* S2 gate rail
* ----------------------------------------------------------------------------
* The span is the largest vdd - vneg of the run, which every device on the
* rail carries. The hold level is the highest S2 gate voltage while Ct holds
* its charge, in the reset clock of the last step of code 2048.
.meas tran s2_rail_span_v max par('v(vdd)-v(xnol.vneg)') from=0 to=16.15u
.meas tran s2_hold_gate_v max v(s2) from=14270n to=14500n
.end
