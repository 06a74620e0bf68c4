# Spidra 10-bit SAR ADC channel, datasheet

## 1 Description

Spidra is a 10-bit successive-approximation ADC channel for neural-recording sensor arrays on
IHP SG13G2, small enough for hundreds of channels on one die. It runs from a 1.08 to 1.32 V supply
over 0 to 85 C and converts 0 to 0.5 V against a 0.5 V reference. Its DAC is the multi-step
binary-weighted capacitive DAC of "Multi-step Binary-weighted Capacitive Digital-to-Analog
Converter Architecture" (Section II). A 5-bit binary array of 31 cap_cmim units and a terminating
unit Ct resolves ten bits in two charge-sharing steps, so 32 units of 150 fF serve for 1024
levels, and a third step of the same units gives twelve bits. A two-bit mode input selects 10-bit
conversion at 62.5 kS/s, 12-bit conversion at 41.7 kS/s or single-step 5-bit conversion at
250 kS/s, all from a 4 MHz clock.

Every 10-bit trial level is built in two steps. The first step applies the lower word with Ct
cleared, and the second applies the upper word and shares Ct's charge into the array, so that

    V(vdac) = Vref * (MSB/32 + LSB/1024)

A 12-bit trial level takes three steps: the two lowest bits F on the 16C and 8C groups with Ct
cleared, then the middle word L and the upper word M, each sharing Ct's charge, so that

    V(vdac) = Vref * (M/32 + L/1024 + F/4096)

and the upper ten bits of a 12-bit level equal the 10-bit level of the same code.

There is no trim. Offset and gain are taken out by the endpoint line, and every linearity figure
below is measured against that line.

## 2 Block diagram

The channel is built from five analog blocks and one logic block, connected as shown below. Every
logic output enters the analog blocks through a transistor gate.

```
 vin --10k--+--[th]--vhold----------------------> inp [cmp] dout -----> +-------------+
            |   | balance switch                      ^   ^ ^ lclk, rst |             |--> data[11:0]
            |   +-----------------+---vdac----------> inn | +-bias_en --| spidra_ctrl |--> valid
            |                     |                       |   boost     |    (SV)     |<-- mode[1:0]
 vref --> [dac_drv] --bp[4:0]--> [dac_core]               |             |             |<-- rst_n
            ^ w[4:0]   ^ en       ^ rst s1 s2             |             +-------------+
            |          +---------[nol]--------------------+                   ^ clk
            |                      ^ share clear cmp_en clk                   |
            +----------------------+--- from spidra_ctrl ---------------------+
```

The blocks are listed in the following table.

| Block | Contents |
|---|---|
| th | CMOS transmission gate with half-size dummies, 1.5 pF hold capacitor, balance switch from vin to vdac, hold-gate pump to -0.18 vdd in an isolated p-well |
| dac_drv | one NAND2 and plate driver a group, binary-scaled, between vref and vss |
| dac_core | 31 units and Ct, S1, S2, SRST and the dummy resistor of the terminating branch, drawn in common-centroid form with a dummy ring |
| cmp | rhigh-biased PMOS-input preamplifier with diode loads and cross-coupled sinks, its tail gated by bias_en and raised by boost, output equalizer, StrongARM latch, SR latch |
| nol | NAND-based non-overlap generator of rst (phase 1), s2 (phase 2), s1 (phase 2a), en and the latch clock |
| spidra_ctrl | frame counter, SAR register and step sequencer in SystemVerilog |

## 3 Ports

The ports of the analog top `spidra` are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| vin | in | analog input, 0 to 0.5 V |
| vref | in | DAC reference, 0.5 V |
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | in | 4 MHz clock |
| track, share, clear, cmp_en, w4..w0 | in | sequence from spidra_ctrl |
| bias_en, boost | in | comparator tail on, and its raised current, from spidra_ctrl |
| dout | out | comparator decision, high when the held input is above the DAC level |

The ports of the control logic `spidra_ctrl` are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| clk | in | 4 MHz clock |
| rst_n | in | reset, asserted asynchronously, released synchronously |
| mode[1:0] | in | 00 5-bit, 01 10-bit, 10 12-bit, 11 reserved and converted as 10-bit (section 4) |
| dout | in | comparator decision |
| track, share, clear, cmp_en, w[4:0] | out | sequence to the analog top |
| bias_en | out | comparator tail on, in the last track clock, the sample clock and every compared step |
| boost | out | raised tail current, with the timing of bias_en in 12-bit frames and low in the others |
| data[11:0] | out | result, MSB-justified: a 12-bit code on data[11:0], a 10-bit code on data[11:2], a 5-bit code on data[11:7], the bits below zero |
| valid | out | high for one clock when data holds a new result |

## 4 Timing

A frame starts with tracking, and its mode sets its length. The input
is sampled when track falls, one clock before the first reset clock. Each step takes two clocks: a
reset clock, in which vdac is grounded and the plates are at 0 V, and a share clock, in which the
plates carry the word and Ct is connected. The comparator is strobed at the falling edge inside the
share clock of each compared step, and its decision is read at the next rising edge. The
comparator's tail is on only around the sample and each compared step (bias_en), so that its input
pair is in the same state at the sampling edge and at every decision. The frames are listed in the
following table.

| Mode | Clocks | Track clocks | Steps | Compared steps | Tail clocks | Rate |
|---|---|---|---|---|---|---|
| 10-bit (mode 01 or 11) | 64 | 23 | 20 | 10 | 22 | 62.5 kS/s |
| 12-bit (mode 10) | 96 | 17 | 39 | 13 | 28 | 41.7 kS/s |
| 5-bit (mode 00) | 16 | 5 | 5 | 5 | 12 | 250 kS/s |

A 12-bit conversion makes 13 trials of three steps, with the weights 2048, 1024, ..., 8, 4, 4, 2
and 1. Trials 0 to 9 compare the input with the level 2 LSB above the sum of the weights kept so
far plus their own, and trials 10 to 12 with that sum plus their own, the level clipped to 4095.
A trial keeps its weight when the input is at or above the level compared, and the code is the
sum of the kept weights, clipped to 4095. The repeated weight-4 trial and the lift of the early
trials let the last three trials correct a held value that moves by up to 2 LSB either way
before them, which the hold drift at the fast corner needs.

The sequence obeys the rules listed in the following table, which the logic bench checks.

| Signal | Rule |
|---|---|
| w | changes at a falling clock edge while share is low, and returns to zero at the falling edge of the first track clock |
| clear | changes at a falling clock edge inside the share clock. With clear high, Ct is reset with the array |
| share, track, cmp_en, bias_en, boost, data, valid | change at rising clock edges |
| bias_en | high in the last track clock, the sample clock, and the reset and share clocks of every compared step, and low in reset |
| share falls | S1 opens, then S2, then SRST closes, then en falls |
| share rises | SRST opens, then en rises and S1 and S2 close |
| valid | high for one clock, with data holding the result |

The mode is sampled at the start of every clock, and a frame takes a new mode only when the
samples at the starts of the last two clocks of the frame before agree, so a change from 01 to 10
whose bits arrive apart never inserts a 5-bit frame. A mode change during a frame takes effect in
the next frame or the one after. rst_n resets the logic asynchronously,
and during reset the converter tracks and valid is low. After the release the reset synchroniser
adds two clocks, so the first frame after reset tracks for 25 clocks in 10-bit mode (19 in
12-bit mode, 7 in 5-bit mode). An input below 0 V or above Vref converts to zero or full scale.

## 5 Electrical characteristics

The sign-off runs every bench at three corners: typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C,
passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs). Every figure in this section comes from one
run of `make test` on a clean clone of commit fe226d9 (78 minutes on 8 cores, with nothing beside
it), except the power by block, which comes from `make power` at a9e06e2, and the 12-bit carries
with mismatch, which come from `make mismatch-12bit` at 9ddfb49. The source column says
whether a figure comes from the model, the schematic or the extracted layout. Benches that hold the
array simulate dac_core as extracted from its layout (capacitance only), while th, cmp, nol and
dac_drv are schematics with estimated wire loads (section 9). The minimum and maximum are over the
three corners. The characteristics of the 10-bit and 5-bit modes and of the blocks are listed in the
following table.

| Parameter | Min | Typ | Max | Unit | Limit | Source, bench |
|---|---|---|---|---|---|---|
| Resolution | | 10, 12 or 5 | | bits | | |
| Conversion rate, 10-bit, 12-bit and 5-bit | | 62.5, 41.7 and 250 | | kS/s | | |
| Input range | 0 | | 0.5 | V | | |
| DNL at 31-32 and 511-512, worst, comparator's hold-side input at 0.25 V | 0.029 | 0.029 | 0.093 | LSB | <= 0.6 | extracted core, dac |
| The same, hold-side input at 0.25 V, 30 mismatch samples at slow | 0.028 | | 0.467 | LSB | <= 1 | extracted core, dac |
| The same, hold-side input at 0.25 V, at 1.0 V, typ (stretch) | | 0.044 | | LSB | <= 1 | extracted core, dac |
| Code error at 31, 32, 511, 512 after endpoint removal | 0 | 0 | 1 | LSB | <= 1 | extracted core, adc10 |
| Code error at the same codes against ideal centres | 4 | 4 | 5 | LSB | <= 1 (own row, missed) | extracted core, adc10_raw |
| Gain error at code 512, before endpoint removal | -4.07 | -3.44 | -3.06 | LSB | | extracted core, dac |
| p, the model's definition | 0.296 | 0.328 | 0.328 | units | | extracted core, model |
| Wrong 5-bit conversions of 16 at 250 kS/s | | 0 | 0 | | 0 | extracted core, adc5 |
| Wrong 5-bit and 10-bit conversions, mode changes, over-range, reset | | 0 | 0 | | 0 | extracted core, adc_modes |
| Wrong first 5-bit and 10-bit results from a dead supply | | 0 | 0 | | 0 | extracted core, adc_startup |
| Comparator input-referred noise, boost low | 0.090 | 0.093 | 0.108 | mV rms | <= 0.2 | schematic, cmp_noise |
| Input pair flicker, boost low | 0.036 | 0.037 | 0.040 | mV rms | | schematic, cmp_noise |
| Input pair and load white noise, boost low | 0.079 | 0.081 | 0.091 | mV rms | | schematic, cmp_noise |
| Latch term, boost low | 0.020 | 0.026 | 0.041 | mV rms | | schematic, cmp_noise |
| Comparator input-referred noise, boost high | 0.072 | 0.077 | 0.091 | mV rms | <= 0.10 (own row) | schematic, cmp_noise |
| Tail drain-source margin at 0.5 V, worse setting | 13.5 | 151 | 283 | mV | > 0 | schematic, cmp_noise |
| Decision time after the strobe, 0.25 LSB overdrive | 3.0 | 5.4 | 11.2 | ns | | schematic, cmp_decide |
| Preamplifier hysteresis, 30 samples at slow and fast | 0.0063 | | 0.0145 | LSB | <= 0.25 | schematic, cmp_hyst |
| Sampling error, 29.3 kHz full-scale sine, slow | | 0.344 | | LSB | <= 0.5 (own row) | schematic, th_sine |
| Hold droop over a 10-bit conversion | 0.0045 | 0.022 | 0.367 | LSB | <= 0.5 (own row) | schematic, th |
| Hold pedestal at 0.25 V | -0.172 | -0.156 | -0.099 | LSB | | schematic, th |
| Hold node movement at the last decision | 0.159 | 0.203 | 1.534 | LSB | <= 0.25 (own row, missed at fast) | schematic, th_kick |
| Largest vdd - vneg on the hold-gate rail | 1.275 | 1.420 | 1.546 | V | <= 1.6 (own row) | schematic, th |
| Largest vdd - vneg on the S2 gate rail | 1.271 | 1.414 | 1.545 | V | <= 1.6 (own row) | schematic, dac12 |
| Analog power, 10-bit mode, from vdd and vref | 4.67 | 7.47 | 14.16 | uW | <= 20 and <= 10 (own row) at typ | extracted core, adc10 |
| Logic power at 4 MHz, 10-bit mode, typ, routed netlist | | 7.84 | | uW | <= 8 (own row) | flow |
| Model carry DNL against the transistors, hold-side input at 0.25 V | 0.079 | 0.114 | 0.114 | LSB | <= 0.2 | model, model |
| Model yield, 1000 draws at 1.08 V | 100 | | 100 | % | >= 99 | model, model |
| Model SNDR, 10-bit, -0.5 dBFS sine (stretch) | 58.41 | 59.13 | 59.33 | dB | >= 56 | model, model |

The characteristics of the 12-bit mode are listed in the following table, in 12-bit LSB (122 uV).

| Parameter | Min | Typ | Max | Unit | Limit | Source, bench |
|---|---|---|---|---|---|---|
| 12-bit DNL at 127-128 and 2047-2048, worst, comparator's hold-side input at 0.25 V | 0.121 | 0.121 | 0.408 | LSB | <= 0.6 (own row) | extracted core, dac12 |
| The same, hold-side input at 0.25 V, 30 mismatch samples at slow | 0.115 | | 1.86 | LSB | none | extracted core, dac12 |
| Code error at 127, 128, 2047, 2048 on the endpoint line | 1 | 1 | 2 | LSB | <= 1 (own row, missed at slow) | extracted core, adc12 |
| Wrong results: changes into and out of 12-bit mode, 12-bit over-range both ways, reset in a 12-bit frame | | 0 | 0 | | 0 (own row) | extracted core, adc_modes12 |
| Residue at the last strobe, 12-bit frame of adc_modes12 (20 mV) | 0.09 | 0.54 | 0.54 | LSB | <= 1.5 (own row) | extracted core, adc_modes12 |
| Residue at the last strobe, first 12-bit result after a dead supply | -0.42 | -0.42 | 1.58 | LSB | <= 1.5 (own row, missed at fast) | extracted core, adc_startup |
| Gain error against the ideal line | -0.81 | -0.81 | -0.69 | % | | extracted core, adc12 |
| Comparator input-referred noise, boost high | 0.072 | 0.077 | 0.091 | mV rms | <= 0.10 (own row) | schematic, cmp_noise |
| Analog power, 12-bit mode, from vdd and vref | 9.07 | 15.93 | 32.16 | uW | <= 20 at typ (own row) | extracted core, adc12 |
| Model carry DNL against the transistors, hold-side input at 0.5 V | 0.048 | 0.048 | 0.117 | LSB | <= 0.2 (own row) | model, model |
| Model SNDR, -0.5 dBFS sine | 61.51 | 63.87 | 64.83 | dB | >= 62 (own row, missed at fast) | model, model |
| Model yield, 1000 draws at 1.08 V (stretch) | 0 | 0.8 | 31.4 | % | >= 99 | model, model |
| Model yield of an ideal three-step array, same draws | | 88.7 | | % | | model, model |
| Unit area for 99 % on an ideal array | | 290 | | um2 | | model, model |

In conversion the held input lies at the carry, so the 31-32 carry at the fast corner is larger than
the table gives. The noise figure is the root sum of the input pair's flicker and white noise from
.noise, referred through the preamplifier's gain, and of the StrongARM's integration-phase noise
referred through the same gain. ngspice has no periodic noise analysis and its devices are silent in
transient, so every term is an estimate from .noise. The white term includes the loads, and the
loads' own flicker (under 0.009 mV) is printed apart. boost raises the tail current 3.7 times and
switches 390 fF onto each preamplifier output, so the gain stays and the white term falls. The hold
node's movement at the last decision is met at slow and typ since the vhold side of the input pair
is neutralised, and at fast about 100 pA of leakage from four devices charges vhold (design notes,
section 48). The same drift limits the model's 12-bit SNDR at fast. The 12-bit yield of the modelled
array is low because its nominal INL is 0.86 to 4.2 LSB before any mismatch is drawn. The analog
power at slow and fast is printed for reference, and the limits hold at typ.

## 6 The model

model/spidra_model.py models the two-step converter from the charge on vdac and Ct. A cleared step
gives V1 = Vref sum(L C)/Ctot + b1, and a shared step V2 = Vref sum(M C)/Ctot + h V1 + b2, where the
group capacitances C hold the units, each with its own mismatch draw, and the bottom-plate wiring to
vdac. Ctot is the capacitance on vdac in a share clock, h the part of Ct's charge carried into the
next step, and b1 and b2 the charge injected by SRST, S1 and S2. On top of the levels come the hold
pedestal and drift, which vary with the input, the kT/C noise of the hold capacitor, of each vdac
reset and of Ct's sample, and the comparator noise at every decision. Comparator offset is not
modelled, because the endpoint line removes it.

Its parameters come from block runs that the model bench makes at each corner on the sign-off's own
netlist, with dac_core extracted. An ac run gives the unit and hold capacitance, the extracted
netlist gives the unit area and the wiring of each group and of Ct to vdac, and the kit's mismatch
library gives sigma(dC/C) = 1 %/sqrt(area in um2), 0.1 % for a unit. A run of the DAC with its
comparator load gives Ctot from the cleared step of word 16, h from the shared step of code 16, and
b1 and b2 from code 0. The three th runs at 0.05, 0.25 and 0.45 V give the pedestal and the drift
over a conversion, and the cmp_noise bench gives the comparator noise. The same DAC run, with the
comparator's other input at 0.25 V, holds codes 0, 31, 32, 511, 512 and 1023, whose transistor carry
DNL is the figure that the model must match. The model bench runs its decks four at a time. The parameters of the three corners are listed in the
following table, in units of one array unit.

| Parameter | typ | slow | fast |
|---|---|---|---|
| p, capacitance on vdac to fixed potentials | 0.328 | 0.296 | 0.323 |
| bottom-plate wiring to vdac, all groups | 0.420 | 0.382 | 0.466 |
| q - c, held charge beyond Ct | 0.0282 | 0.0268 | 0.0263 |
| c, ct_top to vdac wiring | 0.0108 | 0.0099 | 0.0120 |
| p of the compared 12-bit step, tail on | 0.234 | 0.209 | 0.281 |
| q - c of 12-bit steps 1 and 2 | 0.0244, 0.0246 | 0.0233, 0.0237 | 0.0261, 0.0231 |
| hold drift over a 12-bit conversion at 0.25 V, 12-bit LSB | 0.15 | 0.03 | 2.64 |

The 12-bit model builds every level in three steps, V0 = Vref sum(F C)/T0 + b0 and Vk = Vref sum(W
C)/Tk + hk V(k-1) + bk for k = 1 and 2, with the totals, held ratios and offsets of each step
taken from a three-step run of the same DAC deck with the comparator's input at the reference,
which holds code 0 and the 16C step of each step. A second three-step run holds the 12-bit carries
that the model must match. It
converts with the 13 trials of section 4 at the 12-bit strobe times, with the boosted comparator
noise. Ct enters with its own drawn area, 10 um by 10.065 um.

The model's p leaves the bottom-plate wiring out, because that wiring moves with the plates and adds
to the group weights. The dac12 bench prints the same p and q - c (p_model and q_minus_c_model), and
the dac bench its own estimate from the step of code 32 alone (p_est), which counts the wiring in
the unit and so is smaller (0.19 to 0.25). p is twice the plan's budget of 0.15, mostly the gate of
the comparator's wider input device on vdac (8.8 fF of Cgd alone) and the core's 14.5 fF to vss. It
moves only the gain, which the endpoint line removes.

## 7 Curves

The curves below are drawn by model/plot_datasheet.py (`make plots`) from the sign-off run and the
power run named in section 5.

DNL and INL of the model at typ, nominal array, with the transistor carries of the same bench
marked. The steps of the INL are the group wiring, which is close to binary but not exact.

![DNL and INL](linearity.png)

Output noise density of the preamplifier over its low-frequency gain at typ, at inputs of 0, 0.25
and 0.5 V (cmp_noise, schematic).

![Noise density](noise_density.png)

Analog power by block at typ in 10-bit mode (adc_power, extracted core). The preamplifier and its
bias take most of it.

![Power by block](power_blocks.png)

Code tests at the three corners: the sixteen 5-bit conversions of adc5 and the four 10-bit codes,
on the endpoint line (adc10) and at the ideal centres (adc10_raw).

![Code tests](code_tests.png)

INL of the model in 12-bit mode at typ, nominal array, with the transistor carries of the same
bench marked, and the four 12-bit codes of adc12 on the endpoint line at the three corners.

![12-bit linearity and codes](linearity_12bit.png)

## 8 Control logic

spidra_ctrl goes through the kit's stock OpenROAD flow for ihp-sg13g2 by flow/run.sh, with
CORNERS = slow fast and a 5 % early and late derate in the SDC. The routed block has 582 cells in
a core of 14806 um2, no routing or antenna violation, a worst setup slack of 9.657 ns and a worst
hold slack of 0.104 ns over the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries. Four
sg13g2_lgcp_1 cells gate the clock of the SAR register, of the registers that change only at the
start of an even clock (the step count, bias_en, boost and w), of the frame counter's upper bits
once the steps begin, and of the registers that change only at frame events (the reset
synchroniser, the mode samples, track, valid and data). The flow's configuration takes the cell
off the platform's dont-use list and builds the clock tree of sg13g2_buf_1 with no insertion delay,
which 4 MHz allows. The logic's power, 7.84 uW at typ, is taken from a zero-delay simulation of the
routed netlist through 32 10-bit conversions of the flow's workload, against 17.31 uW before the
gating. The logic bench checks every result and sequence rule of section 4 in every mode, every
mode change, the redundant and lifted 12-bit trials with a rising and a falling hold, and the
clipping at both ends, in 7756 checks over 597 results, and the reset test finds no unknown output
over 4741 clocks after reset. The bench, the reset test and the workload share one behavioural
model of the converter.

## 9 Layout and wire loads

dac_core is drawn by layout/dac_core.py from the kit's PCells: the 31 units and Ct in
common-centroid order inside a ring of dummy units, with S1, S2, SRST and the dummy resistor beside
Ct. It measures 126.4 x 111.0 um (14024 um2), passes the kit's DRC and matches its schematic in LVS
(36 devices, 10 ports), and its extraction gives 359.7 fF of wiring.

![dac_core layout](dac_core.png)

The other blocks are not drawn yet and carry estimated wire loads. The floorplan places th and cmp
north of the core at the vdac exit, dac_drv west of it at the ends of the bottom-plate collectors,
and nol at its south-east corner beside S1, S2 and SRST. Each route's length comes from that
floorplan, and its capacitance from Magic on 100 um test lines with the core's extraction set-up
(`make route-capacitance`), as listed in the following table. The routes between blocks are in
spice/routes.sp and the inner routes in each block's file. Each estimate is replaced by the
extraction once its block is drawn.

| Line | fF/um |
|---|---|
| lone Metal1 | 0.088 |
| lone Metal2 | 0.074 |
| lone Metal3 | 0.066 |
| Metal2 bus at 0.5 um pitch, edge line | 0.22 |
| Metal2 bus at 0.5 um pitch, middle line | 0.37 |

## 10 Open items

The items still open are listed below. signoff/pending holds the same.

- The raw code error at codes 511 and 512 is 4 to 5 LSB against ideal centres, the gain error of
  the drawn array with the comparator's wider input pair (p = 0.30 to 0.33). The specification
  takes code errors after endpoint offset and gain removal, where the error is at most 1 LSB.
- The hold node at the last decision moves by 1.53 LSB at fast against the own row's 0.25, after
  four recorded attempts. About 100 pA from the track PMOS, its dummy, the NMOS dummy and the
  comparator's vhold device charge vhold at 85 C (design notes, section 48). The conversion rows are
  met.
- The 12-bit codes 2047 and 2048 read 2 LSB high on the endpoint line at slow, against 1 LSB, and
  the model's 12-bit SNDR is 61.5 dB at fast, against 62 dB, and the first 12-bit result after a
  dead supply ends 1.58 LSB from its held value at fast, against 1.5. These are first figures with
  no design attempt yet. The model's 12-bit INL (section 7) steps by up to 1.3 LSB at multiples of 512 codes,
  the groups' bottom-plate wiring to vdac, and the hold drift at fast adds to the SNDR's loss. The
  12-bit yield of the modelled array, a stretch row, is far below 99 % for the same steps.
- The 12-bit carries of the 30 mismatch samples at slow reach 1.86 LSB (12-bit) in `make
  mismatch-12bit`, which CI does not run. No row judges them. At 0.1 % unit mismatch an ideal
  three-step array reaches 88.7 % yield.
- th, cmp, nol and dac_drv are not drawn. Their wiring loads are estimates (section 9), and the
  isolated p-wells' areas and ties in th and nol are estimates too.
- The whole `make test` of fe226d9 on a clean clone took 78 minutes on 8 cores with nothing beside
  it, above the 30 minutes that CI aims at. The converter's benches took 67 minutes of it and its
  planted faults 9. It ended with dac_core in SIGNOFF PASS and the converter in SIGNOFF OPEN, 32 of
  its 37 items passed and every planted fault caught. The benches keep the 8 cores busy, and most of
  their time goes to the whole-converter decks, which ngspice simulates at 4 to 7 us of circuit time
  a minute. adc12 took 26 to 30 minutes a corner (design notes, sections 60 and 61).
