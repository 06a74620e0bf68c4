cmp_noise: comparator input-referred noise at three input levels, both tail settings
* ============================================================================
* cmp_noise.sp  -  Comparator noise, gain and headroom
* ============================================================================
* ngspice has no periodic noise analysis, so both terms are estimates from
* .noise. The preamplifier term is its output noise with the latch in reset
* and the equalizer open, divided by the low-frequency gain. The per-source
* integrals of each noise run split it into the input pair's flicker noise,
* the other devices' flicker noise and every other source (white). The latch
* term is the differential drain current noise of the StrongARM input stage,
* integrated over the time its drains take to reach the turn-on of the
* cross-coupled PMOS, divided by the charge gm*T that a signal gains in the
* same time and by the preamplifier gain. It assumes that gm and the noise
* density hold their values at half the turn-on level over that time, and
* that noise added once regeneration has started is negligible. The source
* resistors are noiseless because the hold capacitor's kT/C noise is budgeted
* separately.

.include $ROOT/spice/cmp.sp

* ----------------------------------------------------------------------------
* Supply, clocks and tail controls
* ----------------------------------------------------------------------------
Vsupply  vsupply 0 {vdd}
Rsupply0 vsupply vdd0 10
Rsupply1 vsupply vdd1 10
Rsupply2 vsupply vdd2 10
Rsupply3 vsupply vdd3 10
Rsupply4 vsupply vdd4 10
Rsupply5 vsupply vdd5 10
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

* latch clock low for .op and .noise, one strobe in the transient
Vclock   clock 0 pulse(0 {vdd} 5n 1n 1n 60n 200n)
Rclock   clock lclk 200
Vreset   reset 0 0
Rreset   reset rst  200

* latch clock held high for the integration operating point
Vstrobe  strobe 0 {vdd}
Rstrobe  strobe lclk_on 200

* tail on, boost set by the analyses below
Venable  enable 0 {vdd}
Renable  enable bias_en 200
Vboost   boosted 0 0
Rboost   boosted boost 200

* ----------------------------------------------------------------------------
* Inputs at 0, 0.25 and 0.5 V
* ----------------------------------------------------------------------------
* hold side: 10 kohm source onto the 1 pF hold capacitor
* DAC side: driver and switches onto the 4.8 pF array
Vhold0   hold0 0 dc 0    ac  0.5
Rhold0   hold0 inp0 10k noisy=0
Chold0   inp0  0    1p
Vdac0    dac0  0 dc 0    ac -0.5
Rdac0    dac0  inn0 2k  noisy=0
Cdac0    inn0  0    4.8p
Xcmp0    inp0 inn0 lclk rst bias_en boost dout0 vdd0 0 cmp

Vhold1   hold1 0 dc 0.25 ac  0.5
Rhold1   hold1 inp1 10k noisy=0
Chold1   inp1  0    1p
Vdac1    dac1  0 dc 0.25 ac -0.5
Rdac1    dac1  inn1 2k  noisy=0
Cdac1    inn1  0    4.8p
Xcmp1    inp1 inn1 lclk rst bias_en boost dout1 vdd1 0 cmp

Vhold2   hold2 0 dc 0.5  ac  0.5
Rhold2   hold2 inp2 10k noisy=0
Chold2   inp2  0    1p
Vdac2    dac2  0 dc 0.5  ac -0.5
Rdac2    dac2  inn2 2k  noisy=0
Cdac2    inn2  0    4.8p
Xcmp2    inp2 inn2 lclk rst bias_en boost dout2 vdd2 0 cmp

* ----------------------------------------------------------------------------
* Latch integration operating points
* ----------------------------------------------------------------------------
* The latch inputs are held at the preamplifier's operating point, the
* integrating nodes at half the turn-on level of the cross-coupled PMOS and
* the latch sides at ground, as in the first part of a decision. The held
* nodes take the preamplifier's noise, which the first term counts, and the
* current-sensing sources give the integrating nodes' currents as voltages
* (1 V per A).
Xlat0    inp0 inn0 lclk_on rst bias_en boost dout3 vdd3 0 cmp
Vgatep0  xlat0.outp 0 dc 0.25 ac  0.5
Vgaten0  xlat0.outn 0 dc 0.25 ac -0.5
Vdrainp0 xlat0.dp   0 dc 0.25
Vdrainn0 xlat0.dn   0 dc 0.25
Vsidep0  xlat0.latp 0 dc 0
Vsiden0  xlat0.latn 0 dc 0
Hsensep0 sensep0 0 Vdrainp0 1
Hsensen0 sensen0 0 Vdrainn0 1

Xlat1    inp1 inn1 lclk_on rst bias_en boost dout4 vdd4 0 cmp
Vgatep1  xlat1.outp 0 dc 0.25 ac  0.5
Vgaten1  xlat1.outn 0 dc 0.25 ac -0.5
Vdrainp1 xlat1.dp   0 dc 0.25
Vdrainn1 xlat1.dn   0 dc 0.25
Vsidep1  xlat1.latp 0 dc 0
Vsiden1  xlat1.latn 0 dc 0
Hsensep1 sensep1 0 Vdrainp1 1
Hsensen1 sensen1 0 Vdrainn1 1

Xlat2    inp2 inn2 lclk_on rst bias_en boost dout5 vdd5 0 cmp
Vgatep2  xlat2.outp 0 dc 0.25 ac  0.5
Vgaten2  xlat2.outn 0 dc 0.25 ac -0.5
Vdrainp2 xlat2.dp   0 dc 0.25
Vdrainn2 xlat2.dn   0 dc 0.25
Vsidep2  xlat2.latp 0 dc 0
Vsiden2  xlat2.latn 0 dc 0
Hsensep2 sensep2 0 Vdrainp2 1
Hsensen2 sensen2 0 Vdrainn2 1

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
set filetype=binary

* preamplifier devices and their noise sources, as the kit's MOS model names them
set pair    = ( xmp1.nsg13_lv_pmos xmp2.nsg13_lv_pmos )
set devices = ( xmd1.nsg13_lv_nmos xmd2.nsg13_lv_nmos xmx1.nsg13_lv_nmos xmx2.nsg13_lv_nmos )
set devices = ( $devices xmc1.nsg13_lv_nmos xmc2.nsg13_lv_nmos xmpt.nsg13_lv_pmos xmptb.nsg13_lv_pmos )
set devices = ( $devices xmsw.nsg13_lv_pmos xmsb.nsg13_lv_pmos xmpb.nsg13_lv_pmos xmeq.nsg13_lv_nmos )
set white_sources = ( idid ididedge igig igs igd ibs ibd rgate rsource rdrain rbulk rwell rjuns rjund )

setplot const
let supply   = 0
let boosting = 0
let gain     = 0
op
let const.supply = v(vsupply)

foreach setting low boost
  setplot const
  let gains_{$setting}      = vector(3)
  let noises_{$setting}     = vector(3)
  let flicker_{$setting}    = vector(3)
  let loads_{$setting}      = vector(3)
  let white_{$setting}      = vector(3)
  let closure_{$setting}    = vector(3)
  let margins_{$setting}    = vector(3)
  let turn_on_{$setting}    = vector(3)
  let window_{$setting}     = vector(3)
  let latch_gm_{$setting}   = vector(3)
  let latch_in_{$setting}   = vector(3)
  let latch_term_{$setting} = vector(3)
  let outp_level = vector(3)
  let outn_level = vector(3)
  let tail_{$setting}  = 0
  let boost_{$setting} = 0
  let level = boosting * supply
  alter vboost dc = $&level

  * input pair and tail headroom
  op
  foreach unit 0 1 2
    let const.margins_{$setting}[$unit] = v(xcmp{$unit}.cs) - v(xcmp{$unit}.outn) - @n.xcmp{$unit}.xmp1.nsg13_lv_pmos[vdss]
    let const.outp_level[$unit] = v(xcmp{$unit}.outp)
    let const.outn_level[$unit] = v(xcmp{$unit}.outn)
  end
  let const.tail_{$setting}  = v(xcmp2.ts) - v(xcmp2.cs) - @n.xcmp2.xmpt.nsg13_lv_pmos[vdss]
  let const.boost_{$setting} = v(xcmp2.tsb) - v(xcmp2.cs) - @n.xcmp2.xmptb.nsg13_lv_pmos[vdss]

  * differential gain at 1 kHz
  ac dec 10 1k 10k
  foreach unit 0 1 2
    let const.gains_{$setting}[$unit] = mag(v(xcmp{$unit}.outp) - v(xcmp{$unit}.outn))[0]
  end

  * preamplifier output noise referred through the gain, split by source
  foreach unit 0 1 2
    noise v(xcmp{$unit}.outp, xcmp{$unit}.outn) vhold{$unit} dec 20 1k 1g 1
    let const.gain = const.gains_{$setting}[$unit]
    let flicker_sum = 0
    let loads_sum = 0
    let white_sum = 0
    foreach device $pair
      unlet part
      let part = onoise_total_n.xcmp{$unit}.{$device}_flicker
      let flicker_sum = flicker_sum + part^2
    end
    foreach device $devices
      unlet part
      let part = onoise_total_n.xcmp{$unit}.{$device}_flicker
      let loads_sum = loads_sum + part^2
    end
    foreach device $pair $devices
      foreach source $white_sources
        unlet part
        let part = onoise_total_n.xcmp{$unit}.{$device}_{$source}
        let white_sum = white_sum + part^2
      end
    end
    let const.noises_{$setting}[$unit]  = 1e3 * onoise_total / gain
    let const.flicker_{$setting}[$unit] = 1e3 * sqrt(flicker_sum) / gain
    let const.loads_{$setting}[$unit]   = 1e3 * sqrt(loads_sum) / gain
    let const.white_{$setting}[$unit]   = 1e3 * sqrt(white_sum) / gain
    let const.closure_{$setting}[$unit] = sqrt(flicker_sum + loads_sum + white_sum) / onoise_total
    if boosting eq 0
      setplot previous
      let input_density = onoise_spectrum / gain
      wrdata preamp_density_{$unit}.txt input_density
    end
  end

  * latch inputs at the preamplifier levels, turn-on of the cross-coupled PMOS
  * found with its source at that level
  setplot const
  foreach unit 0 1 2
    let level = outp_level[$unit]
    alter vgatep{$unit} dc = $&level
    let level = outn_level[$unit]
    alter vgaten{$unit} dc = $&level
  end
  op
  foreach unit 0 1 2
    let level = abs(@n.xlat{$unit}.xmlp1.nsg13_lv_pmos[vth])
    alter vdrainp{$unit} dc = $&level
    alter vdrainn{$unit} dc = $&level
  end
  op
  foreach unit 0 1 2
    let const.turn_on_{$setting}[$unit] = abs(@n.xlat{$unit}.xmlp1.nsg13_lv_pmos[vth])
  end

  * integration time: the integrating nodes from 10 mV to the turn-on level,
  * taken from one strobe of the same comparator with balanced inputs
  tran 5p 60n 0 10p
  foreach unit 0 1 2
    let drains = (v(xcmp{$unit}.dp) + v(xcmp{$unit}.dn)) / 2
    let level = const.turn_on_{$setting}[$unit]
    meas tran t_start when drains=0.01 rise=1 from=5n
    meas tran t_end when drains=$&level rise=1 from=5n
    let const.window_{$setting}[$unit] = t_end - t_start
    unlet t_start t_end
  end

  * integrating nodes at half the turn-on level
  setplot const
  foreach unit 0 1 2
    let level = turn_on_{$setting}[$unit] / 2
    alter vdrainp{$unit} dc = $&level
    alter vdrainn{$unit} dc = $&level
  end
  op

  * differential transconductance of the latch input stage
  ac dec 10 1k 10k
  foreach unit 0 1 2
    let const.latch_gm_{$setting}[$unit] = mag(v(sensep{$unit}) - v(sensen{$unit}))[0]
  end

  * The integrator over T is replaced by T^2/(1+(pi f T)^2), a single pole of
  * the same DC gain and noise bandwidth, which a log grid samples well. Its
  * band reaches far above 1 GHz while T is short, so this sweep goes to 100 GHz.
  foreach unit 0 1 2
    noise v(sensep{$unit}, sensen{$unit}) vgatep{$unit} dec 20 1k 100g
    setplot previous
    let span = const.window_{$setting}[$unit]
    let weighted = onoise_spectrum^2 * span^2 / (1 + (pi * frequency * span)^2)
    let points = length(weighted)
    let steps = (weighted[0,points-2] + weighted[1,points-1]) / 2 * (frequency[1,points-1] - frequency[0,points-2])
    let charge = sqrt(mean(steps) * (points - 1))
    let const.latch_in_{$setting}[$unit] = 1e3 * charge / (const.latch_gm_{$setting}[$unit] * span)
    let const.latch_term_{$setting}[$unit] = const.latch_in_{$setting}[$unit] / const.gains_{$setting}[$unit]
  end
  let const.boosting = const.boosting + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
setplot const

* A term that came out empty, zero or not finite stops the run, and so does a
* split whose parts do not add up to the preamplifier's total within 1 %.
let valid = 1
foreach setting low boost
  foreach unit 0 1 2
    let term_ok = (noises_{$setting}[$unit] gt 0) & (noises_{$setting}[$unit] lt 1e3)
    let term_ok = term_ok & (flicker_{$setting}[$unit] gt 0) & (white_{$setting}[$unit] gt 0)
    let term_ok = term_ok & (loads_{$setting}[$unit] gt 0)
    let term_ok = term_ok & (latch_term_{$setting}[$unit] gt 0) & (latch_term_{$setting}[$unit] lt 1e3)
    let term_ok = term_ok & (window_{$setting}[$unit] gt 0) & (gains_{$setting}[$unit] gt 0)
    let term_ok = term_ok & (abs(closure_{$setting}[$unit] - 1) lt 0.01)
    let valid = valid & term_ok
  end
end
if valid eq 0
  echo "cmp_noise: a noise term could not be computed"
  quit 1
end

let gain_0v    = gains_low[0]
let gain_250mv = gains_low[1]
let gain_500mv = gains_low[2]
let gain_boost_0v    = gains_boost[0]
let gain_boost_250mv = gains_boost[1]
let gain_boost_500mv = gains_boost[2]
print gain_0v gain_250mv gain_500mv
print gain_boost_0v gain_boost_250mv gain_boost_500mv

let vds_margin_0v    = margins_low[0]
let vds_margin_250mv = margins_low[1]
let vds_margin_500mv = margins_low[2]
let vds_margin_boost_0v    = margins_boost[0]
let vds_margin_boost_250mv = margins_boost[1]
let vds_margin_boost_500mv = margins_boost[2]
* The boost tail is off in the low setting, so the boost setting takes the
* worse of the two tails.
let tail_margin_500mv       = tail_low
let tail_margin_boost_500mv = tail_boost
if boost_boost lt tail_boost
  let tail_margin_boost_500mv = boost_boost
end
let tail_margin_min_500mv   = tail_low
if tail_margin_boost_500mv lt tail_low
  let tail_margin_min_500mv = tail_margin_boost_500mv
end
print vds_margin_0v vds_margin_250mv vds_margin_500mv
print vds_margin_boost_0v vds_margin_boost_250mv vds_margin_boost_500mv
print tail_margin_500mv tail_margin_boost_500mv tail_margin_min_500mv

let noise_0v_mv    = noises_low[0]
let noise_250mv_mv = noises_low[1]
let noise_500mv_mv = noises_low[2]
print noise_0v_mv noise_250mv_mv noise_500mv_mv

let latch_window_ns_0v    = 1e9 * window_low[0]
let latch_window_ns_250mv = 1e9 * window_low[1]
let latch_window_ns_500mv = 1e9 * window_low[2]
let latch_at_latch_mv_0v    = latch_in_low[0]
let latch_at_latch_mv_250mv = latch_in_low[1]
let latch_at_latch_mv_500mv = latch_in_low[2]
print latch_window_ns_0v latch_window_ns_250mv latch_window_ns_500mv
print latch_at_latch_mv_0v latch_at_latch_mv_250mv latch_at_latch_mv_500mv

* Each term is taken at its worst input level, so the root sum can only
* overstate the noise of any one level. The row figures are input_noise_mv
* (boost low) and input_noise_boost_mv.
let split_closure_pct = 100 * vecmax(abs(closure_low - 1))
if vecmax(abs(closure_boost - 1)) gt split_closure_pct / 100
  let split_closure_pct = 100 * vecmax(abs(closure_boost - 1))
end
print split_closure_pct

let preamp_noise_mv  = vecmax(noises_low)
let flicker_noise_mv = vecmax(flicker_low)
let white_noise_mv   = vecmax(white_low)
let load_flicker_mv  = vecmax(loads_low)
let latch_noise_mv   = vecmax(latch_term_low)
let input_noise_mv   = sqrt(flicker_noise_mv^2 + white_noise_mv^2 + load_flicker_mv^2 + latch_noise_mv^2)
print preamp_noise_mv flicker_noise_mv white_noise_mv load_flicker_mv latch_noise_mv
print input_noise_mv

let preamp_noise_boost_mv  = vecmax(noises_boost)
let flicker_noise_boost_mv = vecmax(flicker_boost)
let white_noise_boost_mv   = vecmax(white_boost)
let load_flicker_boost_mv  = vecmax(loads_boost)
let latch_noise_boost_mv   = vecmax(latch_term_boost)
let input_noise_boost_mv   = sqrt(flicker_noise_boost_mv^2 + white_noise_boost_mv^2 + load_flicker_boost_mv^2 + latch_noise_boost_mv^2)
print preamp_noise_boost_mv flicker_noise_boost_mv white_noise_boost_mv load_flicker_boost_mv latch_noise_boost_mv
print input_noise_boost_mv
.endc

.end
