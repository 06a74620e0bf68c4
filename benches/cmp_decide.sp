cmp_decide: comparator decisions for 0.12 mV after full DAC steps
* ============================================================================
* cmp_decide.sp  -  Comparator decision time, memory and supply current
* ============================================================================

.include $ROOT/spice/cmp.sp

.param od = 0.12m

* ----------------------------------------------------------------------------
* DAC side stimulus
* ----------------------------------------------------------------------------
* Every step starts from vdac = 0 as in the converter, then settles to the
* level for the share clock. The overdrive signs are + - - + + -.
.subckt dac_steps out level=0
Vstep drive 0 pwl(
+    0n   0            250n 0            251n {level-od}   500n {level-od}
+  501n   0            750n 0            751n {level+od}  1000n {level+od}
+ 1001n   0           1250n 0           1251n {level+od}  1500n {level+od}
+ 1501n   0           1750n 0           1751n {level-od}  2000n {level-od}
+ 2001n   0           2250n 0           2251n {level-od}  2500n {level-od}
+ 2501n   0           2750n 0           2751n {level+od}  3000n {level+od} )
Rdrive drive out 2k
Carray out   0   4.8p
.ends dac_steps

* ----------------------------------------------------------------------------
* Supply, clock and inputs
* ----------------------------------------------------------------------------
Vsupply0 vsupply0 0 {vdd}
Rsupply0 vsupply0 vdd0 10
Vsupply1 vsupply1 0 {vdd}
Rsupply1 vsupply1 vdd1 10
Vsupply2 vsupply2 0 {vdd}
Rsupply2 vsupply2 vdd2 10
* The rail carries decoupling, as every supply of the die does. With device
* capacitance alone behind the source resistor, a Newton iterate on the supply
* node became NaN at a latch decision of the comparator bench, ngspice retried
* every shorter step from that iterate, and the time step collapsed.
Cdd0     vdd0 0 1p
Cdd1     vdd1 0 1p
Cdd2     vdd2 0 1p

* rst high in each reset clock, latch clock in the second half of each share clock
Vreset   reset 0 pulse({vdd} 0 249n 1n 1n 249n 500n)
Rreset   reset rst  200
Vclock   clock 0 pulse(0 {vdd} 375n 1n 1n 119n 500n)
Rclock   clock lclk 200

Vhold0   hold0 0 0
Rhold0   hold0 inp0 10k
Chold0   inp0  0    1p
Xdac0    inn0  dac_steps level=0
Xcmp0    inp0 inn0 lclk rst dout0 vdd0 0 cmp

Vhold1   hold1 0 0.25
Rhold1   hold1 inp1 10k
Chold1   inp1  0    1p
Xdac1    inn1  dac_steps level=0.25
Xcmp1    inp1 inn1 lclk rst dout1 vdd1 0 cmp

Vhold2   hold2 0 0.5
Rhold2   hold2 inp2 10k
Chold2   inp2  0    1p
Xdac2    inn2  dac_steps level=0.5
Xcmp2    inp2 inn2 lclk rst dout2 vdd2 0 cmp

* hold capacitors start at their level
.ic v(inp0)=0 v(inp1)=0.25 v(inp2)=0.5

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
.control
save v(lclk) v(vdd1) v(dout0) v(dout1) v(dout2) i(vsupply0) i(vsupply1) i(vsupply2)
+ v(xcmp0.latp) v(xcmp0.latn) v(xcmp1.latp) v(xcmp1.latn) v(xcmp2.latp) v(xcmp2.latn)
+ v(xcmp0.outp) v(xcmp0.outn) v(xcmp1.outp) v(xcmp1.outn) v(xcmp2.outp) v(xcmp2.outn)
+ v(inp0) v(inn0) v(inp1) v(inn1) v(inp2) v(inn2)
tran 0.2n 3000n 0 0.5n

let half     = v(vdd1)[0] / 2
let expected = vector(6)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 0
let expected[3] = 1
let expected[4] = 1
let expected[5] = 0

* decision time from lclk to half supply between the latch sides
let split0 = abs(v(xcmp0.latp) - v(xcmp0.latn))
let split1 = abs(v(xcmp1.latp) - v(xcmp1.latn))
let split2 = abs(v(xcmp2.latp) - v(xcmp2.latn))

* preamplifier gain at the strobe
let spread0 = v(xcmp0.outp) - v(xcmp0.outn)
let spread1 = v(xcmp1.outp) - v(xcmp1.outn)
let spread2 = v(xcmp2.outp) - v(xcmp2.outn)
let input0  = v(inp0) - v(inn0)
let input1  = v(inp1) - v(inn1)
let input2  = v(inp2) - v(inn2)

let wrong_decisions = 0
let held_wrong      = 0
let decide_ns_max   = 0
let strobe_gain_min = 1e3
let step = 0
while step lt 6
  let t_clock  = step * 500n + 375n
  let t_strobe = step * 500n + 490n
  let t_next   = step * 500n + 870n
  foreach unit 0 1 2
    meas tran t_resolve when split{$unit}=half rise=1 from=$&t_clock
    let decide_ns = (t_resolve - t_clock) * 1e9
    if decide_ns gt decide_ns_max
      let decide_ns_max = decide_ns
    end
    meas tran d_strobe find v(dout{$unit}) at=$&t_strobe
    unlet d_spread d_input
    meas tran d_spread find spread{$unit} at=$&t_clock
    meas tran d_input  find input{$unit}  at=$&t_clock
    let strobe_gain = d_spread / d_input
    if strobe_gain lt strobe_gain_min
      let strobe_gain_min = strobe_gain
    end
    let bit = d_strobe gt half
    if bit ne expected[$&step]
      let wrong_decisions = wrong_decisions + 1
    end
    if step lt 5
      meas tran d_next find v(dout{$unit}) at=$&t_next
      if (d_next gt half) ne bit
        let held_wrong = held_wrong + 1
      end
    end
  end
  let step = step + 1
end

* supply current over the last four steps
meas tran i_supply_0v    avg i(vsupply0) from=1000n to=3000n
meas tran i_supply_250mv avg i(vsupply1) from=1000n to=3000n
meas tran i_supply_500mv avg i(vsupply2) from=1000n to=3000n
let supply_ua_0v    = -1e6 * i_supply_0v
let supply_ua_250mv = -1e6 * i_supply_250mv
let supply_ua_500mv = -1e6 * i_supply_500mv
let supply_uw_250mv = supply_ua_250mv * 2 * half

print decide_ns_max wrong_decisions held_wrong strobe_gain_min
print supply_ua_0v supply_ua_250mv supply_ua_500mv supply_uw_250mv
.endc

.end
