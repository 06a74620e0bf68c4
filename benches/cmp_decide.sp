cmp_decide: comparator decisions for 0.12 mV after full DAC steps, tail switched
* ============================================================================
* cmp_decide.sp  -  Comparator decision time, memory and supply current
* ============================================================================

.include $ROOT/spice/cmp.sp

.param od = 0.12m

* ----------------------------------------------------------------------------
* DAC side stimulus
* ----------------------------------------------------------------------------
* A compared step takes its reset and share clocks, then two clocks with the
* tail off, as while the converter builds the first step of the next level.
* vdac starts every step from 0 and settles to the level for the share clock.
* The overdrive signs are + - - + + -.
.subckt dac_steps out level=0
Vstep drive 0 pwl(
+    0n   0            250n 0            251n {level-od}   500n {level-od}   501n 0
+ 1000n   0           1250n 0           1251n {level+od}  1500n {level+od}  1501n 0
+ 2000n   0           2250n 0           2251n {level+od}  2500n {level+od}  2501n 0
+ 3000n   0           3250n 0           3251n {level-od}  3500n {level-od}  3501n 0
+ 4000n   0           4250n 0           4251n {level-od}  4500n {level-od}  4501n 0
+ 5000n   0           5250n 0           5251n {level+od}  5500n {level+od}  5501n 0 )
Rdrive drive out 2k
Carray out   0   4.8p
.ends dac_steps

* ----------------------------------------------------------------------------
* Supply, clocks and inputs
* ----------------------------------------------------------------------------
Vsupply0 vsupply0 0 {vdd}
Rsupply0 vsupply0 vdd0 10
Vsupply1 vsupply1 0 {vdd}
Rsupply1 vsupply1 vdd1 10
Vsupply2 vsupply2 0 {vdd}
Rsupply2 vsupply2 vdd2 10
Vsupply3 vsupply3 0 {vdd}
Rsupply3 vsupply3 vdd3 10
Vsupply4 vsupply4 0 {vdd}
Rsupply4 vsupply4 vdd4 10
Vsupply5 vsupply5 0 {vdd}
Rsupply5 vsupply5 vdd5 10
* The rail carries decoupling, as every supply of the die does. With device
* capacitance alone behind the source resistor, a Newton iterate on the supply
* node became NaN at a latch decision of the comparator bench, ngspice retried
* every shorter step from that iterate, and the time step collapsed.
Cdd0     vdd0 0 1p
Cdd1     vdd1 0 1p
Cdd2     vdd2 0 1p
Cdd3     vdd3 0 1p
Cdd4     vdd4 0 1p
Cdd5     vdd5 0 1p

* rst high in each reset clock, latch clock in the second half of each
* compared share clock, tail on from the reset clock through the share clock
Vreset   reset  0 pulse({vdd} 0 249n 1n 1n 249n 500n)
Rreset   reset  rst     200
Vclock   clock  0 pulse(0 {vdd} 375n 1n 1n 119n 1000n)
Rclock   clock  lclk    200
Venable  enable 0 pulse({vdd} 0 499n 1n 1n 499n 1000n)
Renable  enable bias_en 200

* boost low on the first three comparators, high on the others
Vlow     low    0 0
Rlow     low    boost_low  200
Vhigh    high   0 {vdd}
Rhigh    high   boost_high 200

Vhold0   hold0 0 0
Rhold0   hold0 inp0 10k
Chold0   inp0  0    1p
Xdac0    inn0  dac_steps level=0
Xcmp0    inp0 inn0 lclk rst bias_en boost_low dout0 vdd0 0 cmp

Vhold1   hold1 0 0.25
Rhold1   hold1 inp1 10k
Chold1   inp1  0    1p
Xdac1    inn1  dac_steps level=0.25
Xcmp1    inp1 inn1 lclk rst bias_en boost_low dout1 vdd1 0 cmp

Vhold2   hold2 0 0.5
Rhold2   hold2 inp2 10k
Chold2   inp2  0    1p
Xdac2    inn2  dac_steps level=0.5
Xcmp2    inp2 inn2 lclk rst bias_en boost_low dout2 vdd2 0 cmp

Vhold3   hold3 0 0
Rhold3   hold3 inp3 10k
Chold3   inp3  0    1p
Xdac3    inn3  dac_steps level=0
Xcmp3    inp3 inn3 lclk rst bias_en boost_high dout3 vdd3 0 cmp

Vhold4   hold4 0 0.25
Rhold4   hold4 inp4 10k
Chold4   inp4  0    1p
Xdac4    inn4  dac_steps level=0.25
Xcmp4    inp4 inn4 lclk rst bias_en boost_high dout4 vdd4 0 cmp

Vhold5   hold5 0 0.5
Rhold5   hold5 inp5 10k
Chold5   inp5  0    1p
Xdac5    inn5  dac_steps level=0.5
Xcmp5    inp5 inn5 lclk rst bias_en boost_high dout5 vdd5 0 cmp

* hold capacitors start at their level
.ic v(inp0)=0 v(inp1)=0.25 v(inp2)=0.5 v(inp3)=0 v(inp4)=0.25 v(inp5)=0.5

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
.control
save v(lclk) v(vdd1) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
+ i(vsupply0) i(vsupply1) i(vsupply2) i(vsupply3) i(vsupply4) i(vsupply5)
+ v(xcmp0.latp) v(xcmp0.latn) v(xcmp1.latp) v(xcmp1.latn) v(xcmp2.latp) v(xcmp2.latn)
+ v(xcmp3.latp) v(xcmp3.latn) v(xcmp4.latp) v(xcmp4.latn) v(xcmp5.latp) v(xcmp5.latn)
+ v(xcmp0.outp) v(xcmp0.outn) v(xcmp1.outp) v(xcmp1.outn) v(xcmp2.outp) v(xcmp2.outn)
+ v(xcmp3.outp) v(xcmp3.outn) v(xcmp4.outp) v(xcmp4.outn) v(xcmp5.outp) v(xcmp5.outn)
+ v(inp0) v(inn0) v(inp1) v(inn1) v(inp2) v(inn2)
+ v(inp3) v(inn3) v(inp4) v(inn4) v(inp5) v(inn5)
tran 0.2n 6000n 0 0.5n

let half     = v(vdd1)[0] / 2
let expected = vector(6)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 0
let expected[3] = 1
let expected[4] = 1
let expected[5] = 0

* decision time from lclk to half supply between the latch sides, and the
* preamplifier gain at the strobe
foreach unit 0 1 2 3 4 5
  let split{$unit}  = abs(v(xcmp{$unit}.latp) - v(xcmp{$unit}.latn))
  let spread{$unit} = v(xcmp{$unit}.outp) - v(xcmp{$unit}.outn)
  let input{$unit}  = v(inp{$unit}) - v(inn{$unit})
end

let wrong_decisions   = 0
let held_wrong        = 0
let decide_ns_low     = 0
let decide_ns_boost   = 0
let strobe_gain_min   = 1e3
let strobe_gain_boost = 1e3
let step = 0
while step lt 6
  let t_clock  = step * 1000n + 375n
  let t_strobe = step * 1000n + 490n
  let t_next   = step * 1000n + 1370n
  foreach unit 0 1 2 3 4 5
    * a latch that never resolves reads as a decision 1 s late
    let t_resolve = 1
    meas tran t_resolve when split{$unit}=half rise=1 from=$&t_clock
    let decide_ns = (t_resolve - t_clock) * 1e9
    meas tran d_strobe find v(dout{$unit}) at=$&t_strobe
    meas tran d_spread find spread{$unit} at=$&t_clock
    meas tran d_input  find input{$unit}  at=$&t_clock
    let strobe_gain = d_spread / d_input
    if $unit lt 3
      if decide_ns gt decide_ns_low
        let decide_ns_low = decide_ns
      end
      if strobe_gain lt strobe_gain_min
        let strobe_gain_min = strobe_gain
      end
    else
      if decide_ns gt decide_ns_boost
        let decide_ns_boost = decide_ns
      end
      if strobe_gain lt strobe_gain_boost
        let strobe_gain_boost = strobe_gain
      end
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
let decide_ns_max = decide_ns_low
if decide_ns_boost gt decide_ns_max
  let decide_ns_max = decide_ns_boost
end

* supply current over the last four steps, with the tail on (the reset clock
* after its first 150 ns) and with the tail off (the end of the last clock of
* a step, once the equalizer delay has recharged)
foreach unit 0 1 2 3 4 5
  meas tran i_average{$unit} avg i(vsupply{$unit}) from=2000n to=6000n
  meas tran i_on{$unit}      avg i(vsupply{$unit}) from=5150n to=5249n
  meas tran i_off{$unit}     avg i(vsupply{$unit}) from=5850n to=5999n
end
let supply_ua_0v          = -1e6 * i_average0
let supply_ua_250mv       = -1e6 * i_average1
let supply_ua_500mv       = -1e6 * i_average2
let supply_ua_boost_250mv = -1e6 * i_average4
let supply_uw_250mv       = supply_ua_250mv * 2 * half
let supply_on_ua          = -1e6 * i_on1
let supply_off_ua         = -1e6 * i_off1
let supply_on_boost_ua    = -1e6 * i_on4
let supply_off_boost_ua   = -1e6 * i_off4

print decide_ns_max decide_ns_low decide_ns_boost wrong_decisions held_wrong
print strobe_gain_min strobe_gain_boost
print supply_ua_0v supply_ua_250mv supply_ua_500mv supply_ua_boost_250mv supply_uw_250mv
print supply_on_ua supply_off_ua supply_on_boost_ua supply_off_boost_ua
.endc

.end
