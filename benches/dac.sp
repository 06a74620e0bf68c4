Spidra dac: two-step levels at the 5-bit carries with comparator load
* ============================================================================
* dac.sp  -  Carry DNL of the two-step DAC
* ============================================================================

.include $ROOT/benches/dac_rig.inc

* ----------------------------------------------------------------------------
* Levels at the strobe, falling clock edge of each compared share clock
* ----------------------------------------------------------------------------
* The run ends after code 1023. dac12 runs code 16 and the three-step levels.
.save v(vdac)
.tran 1n 6.15u 0 2n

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
.end
