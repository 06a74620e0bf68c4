* ============================================================================
* ctrl.inc  -  Co-simulated control logic with its bridges
* ============================================================================

.subckt ctrl clk rst_n mode1 mode0 dout track share clear cmp_en bias_en boost w4 w3 w2 w1 w0
+ d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vdd vss

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* One threshold at vdd/2 with no unknown band. An unknown state on the clock
* would reach Icarus as x, and 0->x and x->1 are both rising edges there.
abridge_in [clk rst_n mode1 mode0 dout] [clk_d rst_d mode1_d mode0_d dout_d] ctrl_in
Cpin_dout dout vss 10f                                    $ estimate, route and logic input pin
.model ctrl_in adc_bridge (in_low={vdd/2} in_high={vdd/2}
+                          rise_delay=100p fall_delay=100p)

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
acosim [dout_d mode1_d mode0_d rst_d clk_d]
+      [track_d share_d clear_d cmp_en_d bias_en_d boost_d w4_d w3_d w2_d w1_d w0_d
+       d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d valid_d] spidra_logic
.model spidra_logic d_cosim (simulation="ivlng"
+                            sim_args=["$ROOT/build/rtl/spidra_cosim.vvp"])

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
abridge_out [track_d share_d clear_d cmp_en_d bias_en_d boost_d w4_d w3_d w2_d w1_d w0_d]
+           [track_u share_u clear_u cmp_en_u bias_en_u boost_u w4_u w3_u w2_u w1_u w0_u] ctrl_unit
.model ctrl_unit dac_bridge (out_low=0 out_high=1 out_undef=0.5
+                            t_rise=1n t_fall=1n)
abridge_data [d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d valid_d]
+            [d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid] ctrl_out
.model ctrl_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                           t_rise=1n t_fall=1n)

* The output cells swing between the rails, so their level follows vdd while the
* supply ramps up. The 1 kohm output resistance is an estimate, and ideal bridge
* edges straight onto the gates stalled ngspice now and then.
Btrack   track_o   vss v = v(track_u)   * v(vdd, vss)
Bshare   share_o   vss v = v(share_u)   * v(vdd, vss)
Bclear   clear_o   vss v = v(clear_u)   * v(vdd, vss)
Bcmp_en  cmp_en_o  vss v = v(cmp_en_u)  * v(vdd, vss)
Bbias_en bias_en_o vss v = v(bias_en_u) * v(vdd, vss)
Bboost   boost_o   vss v = v(boost_u)   * v(vdd, vss)
Bw4      w4_o      vss v = v(w4_u)      * v(vdd, vss)
Bw3      w3_o      vss v = v(w3_u)      * v(vdd, vss)
Bw2      w2_o      vss v = v(w2_u)      * v(vdd, vss)
Bw1      w1_o      vss v = v(w1_u)      * v(vdd, vss)
Bw0      w0_o      vss v = v(w0_u)      * v(vdd, vss)

Rout_track   track_o   track   1k
Rout_share   share_o   share   1k
Rout_clear   clear_o   clear   1k
Rout_cmp_en  cmp_en_o  cmp_en  1k
Rout_bias_en bias_en_o bias_en 1k
Rout_boost   boost_o   boost   1k
Rout_w4      w4_o      w4      1k
Rout_w3      w3_o      w3      1k
Rout_w2      w2_o      w2      1k
Rout_w1      w1_o      w1      1k
Rout_w0      w0_o      w0      1k

.ends ctrl
