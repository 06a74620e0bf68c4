* ============================================================================
* dac_core.sp  -  Binary array, terminating unit and its switches
* ============================================================================

.subckt dac_core bp4 bp3 bp2 bp1 bp0 vdac rst s1 s2 vss

* ----------------------------------------------------------------------------
* Binary array
* ----------------------------------------------------------------------------
* Every unit is its own instance, so that each takes its own mismatch draw.
* 10 x 10 um gives 150 fF and 0.1 % sigma.

* 16C on bp4
XC4_1   vdac bp4 cap_cmim w=10u l=10u
XC4_2   vdac bp4 cap_cmim w=10u l=10u
XC4_3   vdac bp4 cap_cmim w=10u l=10u
XC4_4   vdac bp4 cap_cmim w=10u l=10u
XC4_5   vdac bp4 cap_cmim w=10u l=10u
XC4_6   vdac bp4 cap_cmim w=10u l=10u
XC4_7   vdac bp4 cap_cmim w=10u l=10u
XC4_8   vdac bp4 cap_cmim w=10u l=10u
XC4_9   vdac bp4 cap_cmim w=10u l=10u
XC4_10  vdac bp4 cap_cmim w=10u l=10u
XC4_11  vdac bp4 cap_cmim w=10u l=10u
XC4_12  vdac bp4 cap_cmim w=10u l=10u
XC4_13  vdac bp4 cap_cmim w=10u l=10u
XC4_14  vdac bp4 cap_cmim w=10u l=10u
XC4_15  vdac bp4 cap_cmim w=10u l=10u
XC4_16  vdac bp4 cap_cmim w=10u l=10u

* 8C on bp3
XC3_1   vdac bp3 cap_cmim w=10u l=10u
XC3_2   vdac bp3 cap_cmim w=10u l=10u
XC3_3   vdac bp3 cap_cmim w=10u l=10u
XC3_4   vdac bp3 cap_cmim w=10u l=10u
XC3_5   vdac bp3 cap_cmim w=10u l=10u
XC3_6   vdac bp3 cap_cmim w=10u l=10u
XC3_7   vdac bp3 cap_cmim w=10u l=10u
XC3_8   vdac bp3 cap_cmim w=10u l=10u

* 4C on bp2
XC2_1   vdac bp2 cap_cmim w=10u l=10u
XC2_2   vdac bp2 cap_cmim w=10u l=10u
XC2_3   vdac bp2 cap_cmim w=10u l=10u
XC2_4   vdac bp2 cap_cmim w=10u l=10u

* 2C on bp1
XC1_1   vdac bp1 cap_cmim w=10u l=10u
XC1_2   vdac bp1 cap_cmim w=10u l=10u

* 1C on bp0
XC0_1   vdac bp0 cap_cmim w=10u l=10u

* ----------------------------------------------------------------------------
* Terminating branch
* ----------------------------------------------------------------------------
* Ct sits at the edge of the array next to S2, which keeps ct_top short. Its
* length is set from the dac bench's three-step carries at 127-128 and
* 2047-2048 on the extracted core, at ss and ff. The held ratio, not q - c,
* sets those carries, and each fF on Ct moves them by -0.8 LSB (12-bit).
XCt      ct_top ct_bot cap_cmim w=10u l=10.065u                  $ 1 fF over a unit, centres the 12-bit carries

* R(S2) + R(S1) + R(dummy) equals the unit driver (about 6.2 kohm at tt, the mean
* of its pull-up and pull-down) with the switches at mid-scale, which cancels the
* pole and zero of this branch.
* The dummy is placed on the bottom side, where its substrate capacitance is
* not held with Ct.
XMS2     vdac   s2     ct_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1   $ narrow for leakage at ff, 85 C, 2.2 kohm at 0.25 V
XRdummy  ct_bot ct_sw  vss    rppd w=0.5u l=4.6u                     $ 2.5 kohm at tt
XMS1     ct_sw  s1     vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ 1.5 kohm at 0 V

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
XMSRST   vdac   rst    vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ tau 10 ns with the array at ss, 0 C

.ends dac_core
