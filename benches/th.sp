Spidra th: hold droop, pedestal, settling and the hold-gate rails
* ============================================================================
* th.sp  -  Hold droop, pedestal and hold-gate rails of th
* ============================================================================

.include $ROOT/spice/th.sp
.param vdd=1.2 vref=0.5
.param vsample=0.25 vafter=0

* ----------------------------------------------------------------------------
* Supply, clock, input and track
* ----------------------------------------------------------------------------
* The supply starts from zero, so the rail figures cover the pumps' start-up.
* Frame 1 holds 0 V, steps the input to full scale and tracks it for the
* 1.25 us window of 5-bit mode. Frame 2 tracks vsample for 23 clocks, holds it
* at 10.25 us and then moves the input to vafter for a 10-bit conversion.
Vdd  vdd_s 0 pwl(0 0 0.5u {vdd})
Rdd  vdd_s vdd 10
Cdd  vdd   0     1p                                        $ decoupling, holds a Newton iterate on vdd
Vclk clk_s 0 pulse(0 {vdd} 0.6u 1n 1n 124n 250n)
Rclk clk_s clk 200
Vin  vin_s 0 pwl(0 0 2.2u 0 2.21u 0.5 4.5u 0.5 4.51u {vsample}
+                10.55u {vsample} 10.56u {vafter})
Rin  vin_s vin 10k
Vtrk trk_s 0 pwl(0 0 0.5u {vdd} 2u {vdd} 2.001u 0 3u 0 3.001u {vdd}
+                4.25u {vdd} 4.251u 0 4.5u 0 4.501u {vdd} 10.25u {vdd} 10.251u 0)
Rtrk trk_s track 200

* device under test, array load as 32 units
Xth  vin vhold vdac track clk vdd 0 th
Xarr vdac 0 cap_cmim w=56.6u l=56.6u

* ----------------------------------------------------------------------------
* Junction reading check
* ----------------------------------------------------------------------------
* The forward current of the vneg junctions is read from the model's own
* junction currents. A 0.5 um device with its source at -0.5 V and its body
* through a sense source checks that reading at the corner of every run.
Vchk_s chk_s 0 -0.5
Vchk_b chk_b 0 0
Xchk   0 chk_s chk_s chk_b sg13_lv_nmos w=0.5u l=0.13u ng=1

* constants for the control section
Vlsb    lsb_n    0 {vref/1024}
Vsample sample_n 0 {vsample}

.tran 2n 20.55u

.control
save v(vdd) v(vhold) v(xth.vneg) v(xth.vgh) v(xth.px) v(xth.py) v(lsb_n) v(sample_n) i(vchk_b)
save @n.xchk.nsg13_lv_nmos[ijsbot] @n.xchk.nsg13_lv_nmos[ijsgat] @n.xchk.nsg13_lv_nmos[ijssti]
* the NMOS devices that switch to vneg, their source and drain junctions
set vneg_devices = ( xmls_na xmls_na2 xmls_nb xmls_nb2 xmg_n xmgd_n xmgp_n )
foreach dev $vneg_devices
  foreach side s d
    save @n.xth.{$dev}.nsg13_lv_nmos[ij{$side}bot] @n.xth.{$dev}.nsg13_lv_nmos[ij{$side}gat] @n.xth.{$dev}.nsg13_lv_nmos[ij{$side}sti]
  end
end
run

* ----------------------------------------------------------------------------
* Hold figures
* ----------------------------------------------------------------------------
let lsb     = v(lsb_n)[0]
let vsample = v(sample_n)[0]
meas tran tracked find v(vhold) at=4.249u
meas tran held    find v(vhold) at=10.5u
meas tran later   find v(vhold) at=20.5u
let settle_5bit_lsb = (0.5 - tracked)/lsb
let pedestal_lsb    = (held - vsample)/lsb
let hold_droop_lsb  = abs(later - held)/lsb
print settle_5bit_lsb pedestal_lsb hold_droop_lsb

* ----------------------------------------------------------------------------
* Rails, start-up included
* ----------------------------------------------------------------------------
meas tran vneg_v find v(xth.vneg) at=20.5u
meas tran vgh_v  find v(xth.vgh)  at=20.5u
let span = v(vdd) - v(xth.vneg)
meas tran rail_span_v max span
* the isolated p-well at vneg against its n-isolation at vdd: reverse biased
* while this stays at or above 0
meas tran iso_reverse_min_v min span
let drive = -v(xth.px)
let drive_other = -v(xth.py)
meas tran switch_gate_px_v max drive
meas tran switch_gate_py_v max drive_other

* ----------------------------------------------------------------------------
* Forward current of the vneg junctions
* ----------------------------------------------------------------------------
* Every source and drain junction of the NMOS devices that switch to vneg is
* summed where it conducts forward, and the largest sum over the run is the
* figure. No figure is printed unless the reading matches the sense source of
* the check device within 1 %.
let chk_read  = @n.xchk.nsg13_lv_nmos[ijsbot] + @n.xchk.nsg13_lv_nmos[ijsgat] + @n.xchk.nsg13_lv_nmos[ijssti]
let chk_sense = -i(vchk_b)
let chk_last  = length(chk_sense) - 1
let chk_error = abs(chk_read[chk_last] - chk_sense[chk_last])/abs(chk_sense[chk_last])
print chk_error

let forward  = 0*time
foreach dev $vneg_devices
  foreach side s d
    let junction = @n.xth.{$dev}.nsg13_lv_nmos[ij{$side}bot] + @n.xth.{$dev}.nsg13_lv_nmos[ij{$side}gat] + @n.xth.{$dev}.nsg13_lv_nmos[ij{$side}sti]
    let forward  = forward + (junction + abs(junction))/2
  end
end
let forward_pa = 1e12*forward

if chk_error < 0.01
  meas tran vneg_forward_pa max forward_pa
else
  echo junction reading does not match the sense source
end
.endc
.end
