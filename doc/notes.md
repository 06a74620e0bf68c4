# Design notes

Each design failure met while building Spidra is listed here with its cause and its fix. Every
figure comes from `signoff sim signoff/spidra.toml BENCH --corner CORNER` on the schematic, with the
bench named in the text, or from hand-run ngspice decks of single devices where a note says so.

## 1 Hold droop through the track switch at the fast corner

With the input stepped from 0.25 V to 0 V after sampling, the hold capacitor lost 30 LSB over a
10-bit conversion at ff, 1.32 V, 85 C (``th`` bench, schematic). The track NMOS had its gate and its
input-side terminal both at 0 V, and at this corner an off NMOS of L = 0.13 um leaks about 0.7 nA
per um (single-device ngspice run). A longer channel leaks more in this kit (reverse short-channel effect), and a plain stack
of two off devices gained only a factor of 2.4.

The hold gate is now taken to a negative rail in hold. A clock-driven pump with two PMOS diodes
makes about -0.4 V (ss) to -0.6 V (tt), a level shifter and two inverters between vdd and that rail
drive the switch gate and, after it, the NMOS dummy, so that both see the same swing.

## 2 Gate leakage of the hold-side dummy

Once the switch leakage was gone, the hold node rose by 2 LSB over a conversion at the fast
corner. The NMOS dummy is on in hold with about 1.1 V on its oxide, and its gate current
(76 pA for 1 um at 85 C) flows into the hold node, with the n-well junctions of the PMOS switch and
dummy adding 10 to 20 pA (single-device ngspice runs). The switch and its dummies were narrowed (NMOS 0.5 um with a 0.25 um
dummy, PMOS 0.5 um with a 0.25 um dummy) and the hold capacitor raised from 1 pF to 1.5 pF, which
brought the droop to 0.16 LSB for the 0.25 V case and 0.56 LSB for a 20 mV sample.

## 3 Pedestal from a slow hold-gate edge

With the switch gate driven straight from the level shifter, whose pull-downs are long and weak,
the gate fell slowly and most of the channel charge left through the input side, so the dummy
over-compensated and the pedestal was about +1 LSB. An inverter between vdd and the negative rail
now gives the switch a sharp edge, and a second inverter turns the dummy on after the switch is
off. The pedestal is now below 0.5 LSB at every corner in the ``th`` bench.

## 4 Whole-converter decks too slow, and a stalled step

The first 5-bit deck took 6.5 CPU minutes at the typical corner. XSPICE reduces trtol from 7 to 1
as soon as a bridge is in the circuit, which doubled the timepoints. The sign-off options now
restore xtrtol = 7, and reltol = 1e-4 keeps the accuracy.

The runs also stopped now and then with "timestep too small" a fraction of a nanosecond after a
clock edge, at every corner, with trap as well as gear integration and with maximum steps from
20 ns down to 2 ns. A hold-gate pump kicked straight from the clock made it more frequent, so the
pump is now kicked through a slow inverter. The clock pin of the top cell carried only a few fF
behind the bench's 200 ohm, and an estimated 100 fF for the clock route and the logic's clock pins
cleared every case that had stalled then. One more run stalled at 4 ns after an edge, where the
logic's bridges drove their ideal 1 ns edges straight onto the gates. A 1 kohm output resistance
for the logic's cells, also an estimate, cleared it. The decks run with a 5 ns maximum step and a
5-bit settling frame in place of a 10-bit one.

## 5 Comparator gain from current sinks

The plan's NMOS sinks from the bias mirror left each diode with the small difference of two
mirrored currents, and the kit's output resistance is poor even at L = 4 um. The gain ranged from
1.9 to 5.8 over the corners. The sinks are now gated by the opposite preamplifier output, so the
load shares the common-mode current like a diode and the gain is set by a ratio of like devices.

## 6 Comparator noise with a minimum input pair

A 2.4 um by 0.13 um input pair gave 0.22 mV of flicker noise alone, integrated from 1 kHz at the
fast corner. The pair was made 6 um by 0.3 um, and its length is capped by the tail's headroom at
0.5 V input at the slow corner. The white gate-current noise term that the PSP model reports is
about half the channel noise, which the plan's budget did not hold.

## 7 SR latch toggling at every decision

With the SR gates driven straight from the StrongARM sides, the load of each side depended on the
last result, and every decision came out opposite to the one before. Equal buffer inverters now
sit between the latch sides and the NAND SR latch.

## 8 Operating point of the DAC bench at ss, 0 C

The first DAC bench started with share high, where SRST is open and vdac has no DC path, and the
operating point came out as nan at the slow corner. The bench now starts in a reset clock, as the
converter does while the balance switch holds vdac.

## 9 Phase gaps at the slow corner

With 1 um delay stages the non-overlap gaps were only 0.5 to 1.2 ns at ss, 0 C. Stages of
L = 2 um, and a second slow stage in the en path, give 2.4 to 3.5 ns. The typical carry DNL moved
from -0.083 to -0.025 LSB with this change, so the levels depend slightly on edge timing.

## 10 Co-simulation traps

ngspice lowers the case of the sim_args path and does not expand `$ROOT`, and vvp then runs with no
logic while the analog part goes on. The decks name the compiled logic as `$ROOT/build/...`, which
the sign-off tool rewrites and links into each run folder. The input bridges have a single
threshold at vdd/2, because an in-between level on the clock would reach Icarus as x, and both
0 to x and x to 1 are rising edges there.

## 11 Comparator memory after every reset clock

In the first whole-converter runs codes 511 and 512 came back 2 LSB high at the typical and fast
corners and 4 LSB high at the slow corner. Every reset clock takes vdac to 0 while vhold stays at
the input, so the preamplifier is driven hard toward "vhold above vdac" at every step, and the
cross-coupled load had not recovered at the strobe (2 to 6.6 mV left at its output at ss). The
comparator now takes rst and shorts its preamplifier outputs until vdac has settled. With this,
codes 511 and 512 came back 1 LSB high at the typical corner.

## 12 Equalizer released too early

The first equalize pulse ended 13 to 20 ns into the share clock, while vdac was still up to 60 mV
from its level. The preamplifier was overdriven again, which gave 0.3 to 1.1 mV of input offset and
six wrong decisions in ``cmp_decide`` at the typical and slow corners. A starved inverter now holds
the outputs shorted for 44 to 76 ns after rst falls, when vdac is within about 1 mV of its level.
An inverted-rst node first named ``rstb`` also clashed with a node of the SR latch, which then stuck,
and the equalizer's nodes were renamed.

## 13 Comparator gain with short loads

Raising the cross-coupled sink to 0.9 of the diode lifted the gain only from 3.2 to 3.9 at the fast
corner, because the short weak-inversion loads had about half of the output conductance. The loads
went to L = 1 um at twice the width, and the output capacitors were halved to 75 fF, since the load
gates now add capacitance. The pole is 15 to 22 ns, and the noise is met at every corner.

## 14 Unit plate slewing at ss, 0 C with mismatch

In the 30-sample mismatch run at the slow corner, sample 8 gave a carry DNL of 1.51 LSB: code 32
came out 0.7 mV low because the lone unit plate was still slewing at the strobe, 23 mV short. The
PMOS pull-up had only Vref of gate drive, about 40 mV above its threshold at ss, 0 C, so its current
depended exponentially on its threshold. An NMOS now pulls up beside it, driven to vdd through an
extra inverter, with vdd - vref of gate drive. The unit plate settles to 120 uV more than 100 ns
before the strobe, also with both pull-ups 3 sigma slow, and the worst of the 30 samples is
0.45 LSB.

## 15 Longer channels have the lower threshold

In single-device ngspice runs at ss, 0 C with 0.5 V at the source, an NMOS measures 34.5 kohm x um at L = 0.13 um against 9.4 at
0.26 um and 9.1 at 0.5 um, and a PMOS 100 against 54 kohm x um at 0.26 um. The driver pull-ups
therefore use channels of 0.26 to 0.5 um, which also match better, in place of wider
minimum-length devices. The stronger unit driver needed a shorter dummy resistor (2.5 kohm in place
of 7.7 kohm) to keep the pole and zero of Ct's branch matched.

## 16 DAC bench stalls at the strobe

With the new drivers, three of 90 mismatch runs of the DAC bench stopped with "timestep too small"
at a strobe, with trouble reported on vdd. The bench's clock pin had no load behind its 200 ohm.
The same 100 fF estimate as on the analog top cleared every failing sample.

## 17 Latch noise left out of the noise figure

With the StrongARM's integration counted, the noise row read 0.32 to 0.40 mV (``cmp_noise``,
schematic). The latch integrated onto about 2 fF through a strong tail, in 30 to 50 ps, so its
input pair gave 1.5 to 2.7 mV at the latch input. The tail is now a current-limited 0.5 um by
1 um device, the input pair 8 um wide, and each integrating node carries 97 fF, which stretches
the integration to 4 to 15 ns and brings the latch term to 0.03 to 0.06 mV at the comparator
input.

## 18 Decisions that followed the time step

With the extra charge on dp and dn, ``cmp_decide`` lost up to 18 decisions at the fast corner with
a 0.5 to 5 ns maximum step, and none with 0.02 ns or reltol = 1e-6. At turn-on the stored charge
slews latp and latn while their difference is a few mV, and one step at reltol = 1e-4 flipped it.
25 fF on each latch side and 2 um cross-coupled PMOS devices hold the difference through the
turn-on. Over 45 runs with different step limits none failed.

## 19 Preamplifier noise at the fast corner

Gain times load capacitance was too small at 85 C, and flicker noise of the input pair was about
0.10 mV of the 0.19 mV. The loads went to L = 1.5 um, whose gates replace the MIM load. Longer
input pairs and higher sink ratios were tried and lowered the gain and gm more than the flicker
noise.

## 20 Bottom-plate routes of the drawn array

In the first draw of dac_core, tabs that reached a shared channel from both sides crossed each
other's line and shorted bp4, bp3 and bp2 (LVS), and the via stacks of Ct's plates stopped at
Metal4 under the Metal5 pads. The bottom-plate lines now run on Metal4 under each unit's own side
rim and join on Metal3 collectors below the ring, and every stack reaches Metal5.

## 21 Unit weights of the drawn array

The extracted 16C group came out 2.1 fF light (about -0.45 LSB at the 511 to 512 carry). Units at
the array edge have fewer vdac neighbours, and each side that faces another vdac unit adds about
0.15 to 0.2 fF of top-plate coupling to the unit's bottom plate. Every column now carries a
TopMetal1 band over the top and bottom rims of every unit, and the grid map was chosen so that
16C holds as many vdac-facing sides as the other groups together. 1C, which lacks a neighbour on
Ct's side, gets 0.8 um more top metal, after a copy of the extracted netlist with 0.24 fF added
to 1C confirmed the cause of a high p and q reading.

## 22 Top-plate capacitance of the drawn array

The first drawn vdac had 46 fF to ground with a TopMetal2 mesh and 27 fF with join arms. Magic
extracts 20 to 37 aF per um to the substrate from every TopMetal edge, also over Metal5. Column
bands with few joins, dummies stood off by 2 to 7 um and shorter switch stubs brought the wiring
to 14.5 fF (p = 0.10 to 0.15 with the comparator). The gain error at code 512 is now about
-2 LSB, against -0.6 LSB on the schematic with its 3 fF estimate.

## 23 Kit-rule script blind to neighbours

The first wide-metal check found no Metal5 neighbour at all, because KLayout's shielded separation
check let each wide part hide its own line's edges. It now runs unshielded. A one-grid-step error
in the width threshold was found by a planted change and fixed.

## 24 Hold-gate rail beyond the oxide rating

The diode pump held vneg at -0.58 V at typical, so vdd - vneg was 1.78 V across the level
shifter, and the NMOS devices at vneg forward biased their n+ to the substrate. A clamp set by a
threshold fails at ss with 1.32 V, and a small kick into diodes left vneg at +0.3 V at ss, where
the diodes pass only pA. The rail is now a switched ratio pump, vneg = -0.18 vdd, with reset and
pass switches whose gates are kicked below vss by skewed inverters, so that vdd - vneg is at most
1.18 vdd (1.56 V at 1.32 V). An isolated p-well for the vneg devices was tried, and the operating
point went to nan at ss, 0 C in the kit's isolbox diode, so the bodies stay at vss and the rail is
kept shallow. The junctions at vneg are still forward biased by up to 0.24 V and carry at most
1.8 pA at the fast corner (``th`` bench).

## 25 Level-shifter pull-downs at the hold rail

Long-channel pull-downs leaked about 6 nA each at the fast corner and loaded the new pump with
20 nA, and a narrow pull-up could not flip a stacked pull-down at ss, 1.08 V. The pull-downs are
now stacks of two 0.15 um by 0.13 um devices, the upper one gated by track, with 1 um pull-ups.
The stack also cut the charge dumped onto vneg at each hold edge from 25 to 30 fC to 7 to 17 fC,
and a 150 fF store keeps vneg below -0.07 V through the edge.

## 26 Dummy gate current into the hold node

The hold-side NMOS dummy is on through the whole conversion, and with vdd on its gate its
tunnelling current raised vhold by 0.72 LSB at the fast corner with 0 V sampled (``th_kick``). The
dummy's gate is now driven to vgh = 0.82 vdd from a second ratio pump, which cuts the current by
3.5, and the switch and dummy are 0.15 um fingers (two for the switch, one for the dummy). The PMOS
switch and its dummy were removed, since their n-well junctions added about 0.17 LSB of the drift
and the PMOS gave only 7 % of the switch conductance at ss. The figure at fast is now 0.22 LSB.

## 27 Input-dependent pedestal from the balance switch

The balance switch opened together with the track switch, and its channel charge reached vhold,
which gave a pedestal of -0.11 to +0.46 LSB over the input range at the fast corner. It is now
driven from the track switch's gate through two inverters, so it opens after the track switch,
and the pedestal is flat within 0.05 LSB.

## 28 Operating point with capacitor-only nodes

The pump nodes of the new rails reach DC only through junctions, and the vgh rail had no DC path
at all, so the whole-converter operating point went to nan at ss. A two-diode anchor on vgh,
which is off in use, gives it a level at the operating point.

## 29 Residue read after the input had moved

The first endpoint line of ``adc10`` read a gain error of -197 %. The deck read the input at the
last strobe of each end conversion, after the input for the next frame had already arrived. The
sampled input is now read just before the sampling edge.

## 30 Collapsed time steps in the whole-converter decks

Whole-converter runs stopped now and then with "timestep too small" at a step of 6.25e-21 s,
"cause unrecorded". That step is an eighth of ngspice's delmin (1e-11 of the 5 ns maximum step),
so the step had been cut by eight after each failed Newton solution until ngspice gave up. Every
stop repeated at the same time point when its deck was run again, so each could be studied.

A 10-bit run of the first circuit at typical stopped at 140.875 us, on a rising clock edge with the
clock at 0.48 V. It stopped at the same point with 40 Newton iterations in place of 10 and with
the Sparse solver in place of KLU, so neither the iteration limit nor the solver causes it. The last
accepted point was an ordinary one, 421 ps after the clock's breakpoint, and the step was cut from
there by factors of eight, so two breakpoints that nearly coincide were ruled out. "cause
unrecorded" means that no node failed ngspice's tolerance test, so a device reported the failure.
Pausing and resuming the transient 5 ns earlier let the run through, which shows that the stop
depends on the step history at a fast transition.

Populations of runs then located the causes. Each population holds eight decks of six 10-bit
conversions of random inputs at the three corners (24 runs), and the counts below are all of the
evidence.

| Design and options | Runs stopped |
|---|---|
| current-limited StrongARM tail, supplies up at the operating point | 8 of 24 (2 at the operating point at slow, 6 during latch decisions) |
| the same with 1e14 ohm from every node to ground (rshunt) | 5 of 24, all during latch decisions |
| the same with 10 fF more on dout | 3 of the first 10 |
| the same with wider limiting of the bridges' analog inputs | 2 of the first 8 |
| strong tail, 185 fF on dp and dn, rshunt, supplies up | 2 of 24 (1 at the operating point at slow, 1 on a rising clock edge) |
| strong tail, 185 fF on dp and dn, supplies rising from 0 V | 0 of 24 |

The decision stops came from the comparator alone. A bench of 200 decisions of cmp, with no logic
and no bridge, stopped in 7 of 12 runs with the current-limited tail ("trouble with node vdd"), in
none of 6 with the first circuit's tail and in none of 15 with the strong tail and 185 fF. The
operating-point stops came from the hold-gate pump nodes, which reach DC only through capacitors
and junctions, and at 0 C the kit's OSDI devices give them no conductance. The whole-converter
decks now start from a dead supply, whose operating point is trivial. The one stop on a rising
clock edge in the fifth population was not traced to a single device.

## 31 Raw code error of the drawn array

Against ideal code centres, with no endpoint removal, codes 511 and 512 read 2 LSB off at typical
and slow and 3 LSB at fast (``adc10``, row codes_10bit_raw, extracted dac_core). The error is the
converter's gain error: capacitance on vdac that no switch drives, p units of it, scales the full
scale by 32/(32 + p), about -16p LSB at code 512, and the dac bench reads -1.78 to -2.25 LSB of
gain error at code 512 with p = 0.112 to 0.142. Three draws of the array's top-plate wiring were
made (note 22): a TopMetal2 mesh with 46 fF to ground, join arms with 27 fF, and column bands with
14.5 fF, which is the draw in use. Each fF on vdac moves code 512 by -0.105 LSB, so one LSB less
of raw error needs the wiring down to about 5 fF, and the extraction gives 20 to 37 aF per um of
every TopMetal edge over a vdac net that spans the 126 um array. The row stays open with its best
figure, 2 LSB; the specification takes the code error after endpoint offset and gain removal,
and that row (codes_10bit) is met.

## 32 A NaN iterate that every retry started from

At the crossing ss, 1.32 V, 0 C, ``cmp_decide`` stopped at 876.6 ns, on a latch-clock edge, with a
step of 6.25e-22 s and "trouble with node vdd0", the supply node of the comparator with 0 V
input, which sat behind its 10 ohm source resistor with device capacitance only. The run
repeated the stop every time. With ngspice's debug output on (``set ngdebug``) the convergence
test reported "node vdd0 is nan" at every attempt: one Newton iterate of a long trial step had
taken the node far enough for a device to return NaN. ngspice starts each retry of a rejected
step from the last iterate of the failed one, and the kit's devices, which run as OSDI models,
evaluate at that iterate rather than at a prediction from the accepted points, so every shorter
step started from NaN and failed alike, down to delmin. This explains why the stops of note 30
repeated exactly, why more iterations, another solver or a shorter step at the point itself never
helped, and why ngspice at times named no node ("cause unrecorded"), since its NaN test sets none.
A current-limited tail and a dead-supply start made such an iterate rarer, not impossible.

The same deck passed with 1 pF on each supply node, with a 0.2 ns or 1 ns maximum step, and at
1 C. These runs, and those below, were copies of the cmp_decide deck as the sign-off wrote it for
that crossing (schematic comparator), edited and run with ngspice outside the sign-off. Over 30
runs at that crossing, each with the latch clock moved by a further 1.7 ps, the deck as it was
stopped once, and none of 30 stopped with 1 pF on each supply node. Every bench supply behind a
source resistor (cmp_decide, cmp_noise, cmp_hyst, dac and the whole-converter decks) now carries
1 pF of decoupling, as every rail of the die does, so that a Newton iterate on the supply node is
held by the capacitor's conductance over the step. ``make crossings`` then ran with no stop.

## 33 Junctions at the hold-gate rail

The NMOS devices whose sources switch to vneg had their n+ forward biased to the substrate by up
to 0.24 V, 1.8 pA summed at the fast corner (note 24). The isolated p-well, which had given nan
at the operating point at ss, 0 C, was tried again once every deck started from a dead supply.
The six devices now sit in the kit's isolbox, p-well at vneg and n-isolation at vdd, and th
converges at every corner and crossing. No n+ at vneg faces the substrate, the well junction
stays reversed (``th`` prints the smallest vdd - vneg, 0 V at the dead start), and the summed
forward current inside the well is 0.0001 to 0.024 pA, from nodes kicked briefly below vneg at
the hold edges (``signoff sim benches/crossings.toml th``, schematic, typ, slow, fast and the six
crossings). The hold droop at ff, 85 C, 1.08 V went from 0.20 to 0.19 LSB.

## 34 A shared rail with sense sources in the power bench

The first power-by-block deck placed the five blocks on one 1 pF rail and fed each through a 0 V
sense source. At typ it stopped at 19.6 us, in the first 10-bit frame, with a step of 6e-21 s and
"trouble with" the isolbox diode of th (``signoff sim benches/datasheet.toml adc_power``). With
``set ngdebug`` the convergence test reported "node vdd is nan" at every retry, the mechanism of
note 32 on the shared rail. Each block now takes its own 10 ohm and 1 pF from the supply, and its
current is read from the drop on its resistor. The run then finished, and the four blocks add up to
15.16 uW against 15.13 uW from the supply sources of ``adc10``.

## 35 A circuit fault that the model cannot see

The first candidate for the circuit fault that moves a figure of the model was the comparator's
input pair drawn twice as wide (8 um). The model bench at typ, on a copy of its netlist edited by
hand, gave p = 0.176 against 0.158, a gain error of -2.21 against -1.96 LSB, and input noise of
0.126 against 0.158 mV. Its carry error stayed at 0.05 LSB, its yield at 100 % and its SNDR rose
from 57.7 to 58.5 dB, so no row of the model failed, and the wider pair is in fact quieter. The
planted fault is instead the NMOS of the hold-gate driver with its source on vss in place of vneg,
which leaves the track switch gate at 0 V in hold. The model takes the hold drift from its ``th``
runs, and at ff, 85 C, 1.08 V it read -384 V/s at 0.25 V in place of -9.2 V/s. Its nominal INL went
to -6.4 LSB, its yield from 100 % to 0 and its SNDR to 48.9 dB (model bench at fast, 1.08 V, netlist
copy edited by hand). The fault entry holds it to model_yield.

## 36 Routes with no load

cmp, nol and dac_drv carried no route capacitance, and the analog top only the clock's 100 fF.
The estimates now come from a floorplan with th and cmp north of the 126 x 111 um core at the vdac
exit, dac_drv west of it at the collector ends and nol at its south-east corner beside the switches.
The capacitance per um was taken from Magic with the core's sign-off extraction commands on 100 um
test lines (`make route-capacitance`): 0.088, 0.074 and 0.066 fF/um for lone Metal1, Metal2 and
Metal3 lines, and 0.22 and 0.37 fF/um for the edge and middle lines of a Metal2 bus at 0.5 um
pitch. The routes between blocks are in spice/routes.sp, which the analog top and every deck that
places the blocks one by one instantiate, and each block's inner routes are in its own file.

## 37 A stop condition that stays true

The first demonstration deck set one `stop when time > T` for each frame end and resumed after
each. All four lines printed the first frame's code, because a condition met once stays met, so
every later resume stopped again at the next time point. Each stop is now deleted before the next
one is set, as the 10-bit code bench already did before it changed its inputs.

## 38 The floating node of the core's extraction

The extracted core held a net with 0.62 fF to vss and a few aF to ct_bot, ct_sw, ct_top and s1,
connected to nothing. Magic's node list gives it the layer of the poly resistor, inside the dummy
resistor between ct_bot and ct_sw, so it is the resistor's body, which Magic extracts as a node of
its own, and not a stray shape. Its coupling to ct_bot and ct_sw is 0.05 fF.

## 39 The transmission gate's own leakage

The PMOS half of the track switch came back with its half-size dummy, its gate swinging from vneg
to vdd and its n-well at vdd. At ss, 1.08 V, 0 C the gate measures 0.7 kohm at 0 V in and 5.6 kohm
at 0.5 V, where the NMOS alone was 28 kohm, and th_sine's error fell from 4.2 to 0.36 LSB. Three
sizes were tried before it. A longer NMOS (L = 0.2 and 0.26 um) made its half-size dummy tunnel 94
to 153 pA into vhold at ff, 85 C, so the NMOS keeps 0.15 um fingers at L = 0.15 um. Eight NMOS
fingers with a 2 um PMOS let the drift at 0.25 V reach 0.58 LSB at ff, 1.08 V, where vneg is only
-0.17 V, and six fingers with a 2.5 um PMOS bring it to 0.27. The PMOS dummy's gate first went to
vneg, which recovers by about 0.1 V over 3 us after each hold edge, and the dummy took 0.4 LSB from
vhold, so its gate now swings to vss.

The p+ junctions of the PMOS and its dummy face an n-well at vdd, and at ff, 85 C they charge vhold
by about 20 pA per um of width. With 0 V sampled the th bench reads 1.18 LSB of drift over 10 us
(0.31 LSB with the PMOS half taken out, `signoff sim signoff/spidra.toml th --corner fast --at
vsample=0` on copies). The n-well on vgh in place of vdd gave 1.09 LSB. An NMOS in the isolated
well with its junctions on vhold and its gate at vneg cancelled the drift at ff (0.19 LSB at 4 um)
but tunnelled 0.37 to 0.51 LSB out of vhold at typ and slow and raised the pedestal by about
0.8 LSB, so it was not kept. The drift stays, and strobe_kick at fast is open.

## 40 A wider input pair and the hold node

Finding 21's flicker target needs about four times the pair's gate area. Extra mirror sinks for
boost put the sinks in triode at fast, where the outputs sit at 0.13 V, and boost lowered the gain
from 5.3 to 4.2, so boost switches 390 fF onto each output instead and lowers the white noise by
keeping the bandwidth. A 16 um pair left the boost tail 3.6 mV into triode at slow, and 24 um gives
+13.5 mV. Tail units of 2 x 1 um let each vdac step kick pbias through their Cgd, the tail current
was 7 % low at the strobe and cmp_decide lost six decisions at 0.5 V, so the units are now
1 x 0.5 um. 600 fF of boost load made the boosted preamplifier too slow for three decisions, and
390 fF does not. Floating boost plates sent the operating point to the transient fallback, so they
are grounded while boost is off.

The wider pair costs the hold node. While the residual is large, the pair's common source follows
vdac, and the gate capacitance of the vhold device pulls vhold with it, -9 LSB at the first strobe
with 0.5 V held at typ. The charge returns over the following decisions but not fully by the last,
and th_kick reads 0.36 LSB there against 0.25. With the old 4 um pair and the same gated tail it
read 0.076. Each pair device also puts 8.8 fF of Cgd on vdac, and the raw code error at 511 and
512 went from 2 to 4 LSB at typ, while codes_10bit on the endpoint line is still 0.

## 41 Operating point of the dead-supply decks

adc_modes and adc_startup reached their operating point only through ngspice's transient fallback,
because with the supplies at 0 V the hold-gate rail and Ct sit behind capacitors and junctions
only. Every node of a dead circuit is at 0 V, so both decks now start their transient from that
state with uic. adc_startup at typ then converted its first results correctly with no fallback.

## 42 Collapsed steps at the isolated well's diode

With the new track switch and comparator, whole-converter runs stopped with a time step of
6.25e-21 s and "trouble with" the diode between th's isolated p-well and its n-isolation: adc10 at
typ at 62.1 us, adc10 at fast at 63.6 us and adc_modes at fast at 62.9 us (`make test` on a clean
clone of 04a1890, and single-bench runs). The same adc10 at fast went through once it started with
uic, and a 0.01 fF change elsewhere also let the typ run through, so the stop depends on the step
history as in note 30. adc_modes at fast stopped again with uic, and again with every input edge
slowed from 1 ns to 20 ns (at 60.0 us). With 1 Tohm from every node to ground (rshunt) it ran
through. That resistance takes 0.5 pA from the hold node at 0.5 V, 0.007 LSB over a conversion,
against 20 to 60 pA of junction leakage at fast, so the sign-off options now carry it.

The next clean-clone run (162bae0) stopped in adc10 at typ at 129.13 us, at the same diode. Every
stop so far fell 4.4 to 4.6 ns after a rising clock edge, while the pump's slow kick edge moves the
isolated well, and the typ stop repeated exactly in a second run. With gmin at 1e-10 the same deck
stopped at 12.13 us, again 4.5 ns after an edge. The kick inverter's channels went from 1 um to
2 um, and a 13 um Cstore in place of 10 um was tried beside it. Both ran the deck through, and the
longer kick channel was kept because it leaves the rail's size alone. th at the three corners then
read a hold droop of 0.34 LSB at fast (0.29 before) and a rail span of 1.547 V (1.538).

## 43 A planted fault that stalled its bench

With the preamplifier's loads exchanged, its outputs snap to one side during cmp_hyst's ramp, and
two of the 60 mismatch runs stopped with "trouble with node vdd" at the snap. The fault check then
saw an error, not a failure, and did not count the fault as caught. The two comparators of the
bench, boost low and high, had shared one rail. Each now has its own 10 ohm and 1 pF, and all 30
faulty runs at slow then finished, with hysteresis of 2.6 to 9.1 LSB.

The run after it (9db57ba) stopped twice more at the same diode, adc5 at slow 2 ns after a rising
edge and th_kick at typ 3.8 ns after a falling one. Both decks went through with 10 pF in place of
1 pF on the whole-converter decks' supply node, which holds the rail's bounce from the gated tail
and the switch drivers at clock edges. A die rail feeding hundreds of channels carries far more
than that, and the power rows read the supply's average current, which the capacitor does not
change.

The run of a56c285 then stopped adc10 at slow 72 ns into the supply ramp, at the same diode. The
same deck without rshunt went past that point, so rshunt was taken out of the sign-off options
again, and the stops remain a risk of every whole-converter run until their mechanism is found.

## 44 gmin and the isolated well's diode

The clean-clone run of 89728ee stopped three decks at the same diode: adc5 and adc10 at slow
(44.88 us and 132.88 us, 2 ns after a rising clock edge) and the model's th hold run at fast,
1.08 V (2.0003 us, 0.3 ns into the hold edge). The hold run fails in one second, so it was run 300
times with Cwire_vneg from 3.0 to 7.9 fF and the held input from 0.05 to 0.4 V. At the stop the
diode reads -1.23 V and 1.2 pA, its gmin current, so the junction itself is well inside its
reverse region. ngspice names a diode as the trouble where its junction-limiting routine cut that
diode's voltage in the last iteration, which in the reverse region it does when an iterate falls
below twice the last value less 1 V (read in the ngspice source, not traced in these runs).

| run of the hold deck, 300 perturbations each          | stopped |
|--------------------------------------------------------|---------|
| kit diode, gmin 1e-12 (the default)                    | 12      |
| the same with 50 iterations a step (itl4)              | 12      |
| kit diode, gmin 1e-13, 1e-14 or 1e-15                  | 0 each  |
| copy of the diode without rs, without bv, or without the n = 100 leakage term | 0 each |

The stops depend on gmin, the conductance the simulator puts across every junction, and on the
diode's series resistance, which gives it an internal node held only by rs and gmin; more
iterations do not help. With gmin at 1e-10 the stops had come sooner (note 42). The sign-off
options now set gmin to 1e-14, and the stopped adc5 and adc10 decks at slow ran through with it
(wrong_codes 0, raw code error 3 LSB). The clean-clone run of f678e59 with gmin at 1e-14 still
stopped once, adc_modes at fast at 65.88 us (note 45). The kit's diode stays as drawn. gmin at 1e-12 put 1.2 pA
across each junction at 1.2 V; at 1e-14 that is 0.012 pA, far below the junction leakage that the
hold rows read.

## 45 A NaN from the well diode's breakdown branch

With ngspice's debug output on (`set ngdebug`), both stops of note 44 that could be repeated, the
th hold deck at fast, 1.08 V at 2.0003 us and adc_modes at fast at 65.88 us, print "node vdd is
nan" at every retry, the failure of note 32. The kit's isolated-well diode carries a breakdown
branch at 9.7 V with an emission coefficient of 0.1, a slope of 2.6 mV. ngspice limits an iterate
in breakdown only once it lies beyond the forward critical voltage, about 0.9 V past the breakdown
voltage, so an iterate that puts the junction between about -9.7 and -10.6 V is evaluated as it
stands: up to exp(349) times the saturation current, about 1e133 A, and the next solve is NaN.
Iterates do reach that region: copies of the diode with only the breakdown voltage moved to 20 V
changed the run (hold droop 0.21600 against 0.21580 LSB at fast), and the stopped hold deck ran
through. Once an iterate is NaN, every shorter retry starts from it (note 32).

Such an iterate needs vneg some 8 V below its value, or vdd 8 V above. The th bench's supply sat
behind 10 ohm with no capacitor, so it now carries 1 pF as the other benches do, and the stopped
hold deck ran through with it. Cstore on vneg went from 10 um to 14 um (150 to 290 fF), which
halves the step of vneg that a given current error gives in one iteration. Neither is a proof
that the stops are gone: the stops are rare events of long runs, and no population of
whole-converter runs was made; the clean-clone runs of `make test` are the record.

## 46 A stale list in the code-test plot

The datasheet's code-test curve took the sixteen expected 5-bit codes from a list in
model/plot_datasheet.py, which still held the first adc5 centres after the deck moved to sixteen
centres over the whole range. The plot then showed conversions 1 code off that the bench had
judged right (wrong_codes 0 at every corner), and its 10-bit panel cut off the raw errors of 4 and
5 LSB at typ and fast. The script now reads the expected codes from the wrong_codes line of the
deck that ran, stops where it does not find sixteen, and sizes the panel to the largest raw error.

## 47 Crossing runs shown as runs without figures

doc/crossings.md listed every cmp_noise and cmp_decide run under "Runs that gave no figures",
with its figures in the line, and left those benches' tables empty. The sim lists the first
figures of a run and ends the line with "and 9 more", which benches/crossings_table.py did not
read. It now takes the listed figures into the table and says under the table how many more the
sim counted and where their logs are.

## 48 The comparator's overlap on vhold, and the hold node's leakage at fast

th_kick read 0.35 LSB at typ and 0.27 at slow at the last decision. Its 0.5 V frame is above the
drawn converter's top level: vdac ends at 0.4960 V against 0.5001 V held (typ), 8 LSB of
residual, and the preamplifier's outputs are then 31 mV apart. XMP1's gate-drain overlap, about
8.8 fF, carries that swing onto vhold (-0.2 LSB), and the common source, which follows the mean of
the two inputs, adds about -0.1 LSB through the gate-source capacitance. A 9 fF MIM from the other
output to vhold cancels the first term. Runs by hand on the clean-clone run folders of a9e06e2,
the capacitor added to the cells file: 0.351 -> 0.205 LSB at typ, 0.267 -> 0.160 at slow,
1.541 -> 1.534 at fast. The same capacitor on the vdac side as well gave 0.262 at typ, because the
kick on vdac moves the residual, so only the vhold side is neutralised, and outn carries an equal
capacitor to vss so the outputs stay balanced. `signoff sim signoff/spidra.toml th_kick --corner
typ` on the changed schematic gives 0.204 LSB; cmp_noise (0.093 mV, boost 0.077 mV), cmp_hyst
(0.0093 LSB) and cmp_decide (no wrong decision, 5.4 ns) at typ are as before.

At fast the figure is the drift of vhold. benches/hold_leak.sp prints the current of each device
on vhold in hold at ff, 1.32 V, 85 C. With 0 V held, the track PMOS gives 41 pA into vhold (14 pA
of gate-drain tunnelling from its gate at vdd, the rest its p+ junction), its dummy 19 pA, the
NMOS dummy 20 pA (tunnelling from its gate at vgh) and the comparator's vhold device 45 pA while
the tail is on, half the conversion, and 0.7 pA out while it is off. About 100 pA on 1.6 pF over
the 10 us from the sample to the last decision is 1.3 LSB, which is what th_kick reads. The
limit of 0.25 LSB needs about 20 pA. A PMOS well at the 0.5 V reference in place of vdd, measured
on the same two devices, gives 25 and 7 pA in place of 41 and 19, so the total would fall to about
75 pA, 0.95 LSB; it was not built, since it does not reach the limit and ties the reference to
the well of a switch whose input may go above it. No single device holds the drift, so this is the
fourth recorded attempt, and strobe_kick stays open at fast.

## 49 Two stops after the neutralisation

The clean-clone run of the neutralised comparator stopped twice, and both decks stop the same way
when rerun by hand from their run folders. adc_modes at typ collapsed its step at 68.0 us, at the
strobe of trial 8, with `set ngdebug` reporting "node vdd is nan" at every retry, the failure of
sections 32 and 45 at th's well diode. A 15 kohm rhigh between the n-isolation and vdd let that
deck through, but adc12 at slow then stopped the same way at 147 us, the diode's n side now a
small node of its own. The n-isolation is now on vss, the simulator's reference node, which no
Newton iterate moves, so only vneg with its 290 fF can carry the diode towards its breakdown
branch. The well junction is still reversed, by -vneg (0.15 to 0.28 V), and the isolation's own
junction to the substrate carries no bias. Both stopped decks, rerun by hand with this change,
run through: adc_modes at typ returns every code (wrong_codes 0), and adc12 at slow converts its
six frames. As in section 45, this shows two stops gone, not that every stop is. The
second stop was in the planted fault of
exchanged preamplifier loads: cmp_hyst at slow, mismatch sample 28, collapsed its step at 761 us
where the latching preamplifier flips, so preamp_stability gave an error in place of a miss and the
fault was not counted as caught. With a largest step of 0.5 us in place of 1 us, the 60 mismatch
runs of the faulted copy all finish (hysteresis 0.13 to 9.8 LSB, 1 us stopped one of 60).

## 50 Clock pins of the control logic

The first gated logic had only the SAR and result registers behind sg13g2_lgcp_1. It took
13.15 uW at typ in the flow's 10-bit workload against 8 uW, where the ungated logic took
17.31 uW. The per-instance power report showed that a flip-flop clocked every cycle costs 0.21 to
0.25 uW at 4 MHz even when its data never changes (the two reset-synchronizer stages read 0.25 uW
each), and the clock tree took 3.4 uW. Most registers change only at the start of an even clock
of the frame, where every reset clock and every frame begin. steps_left, bias_en, boost and w
were therefore moved onto an even-clock gate, and the reset synchronizer, the mode samples,
track, valid and the result onto a gate that opens only at frame events. That gave 10.06 uW, of
which 3.68 uW was the clock tree. CTS had built that tree of buf_4, with three delay buffers
(0.17 uW each) to balance the gated branches' latency, and with dummy loads. At 4 MHz neither
balancing nor drive is needed, so the tree is now built of buf_1 with no insertion delay and no
dummy loads (8.38 uW with buf_2, 8.07 uW with buf_1). Once the steps begin, the upper six bits of
the frame counter now stop, and the step is followed by steps_left, share and the trial number.
That gave 7.62 uW, with at least 9.66 ns of setup slack and 0.10 ns of hold slack at slow and
fast. Each version was run with `bash flow/run.sh`, and the final one with `signoff sim
signoff/spidra.toml flow --corner typ`.

## 51 A planted fault that the gating hid

tail_off_at_sample took the sample clock out of tail_next, so that bias_en fell at the sampling
edge. That edge starts an odd clock, where bias_en is no longer clocked, so the patched logic
would have behaved like the correct one and the fault would have passed. The patch now leaves the
tail off in both the last track clock and the sample clock, and the logic bench fails 1473 checks
with it. word_on_rising_edge now clocks w on the rising edge of clk, and the bench fails with it
on 13086 changes of w off the falling edge. Both results come from `bash benches/logic.sh` on
scratch copies with each patch applied.

## 52 Three-step parameters read across the comparator's crossover

The first three-step level run of the model held the comparator input at mid-scale, as the 10-bit
run does. The 16C step that gives the model the capacitance of the compared step (code 2112 over
code 64) then rose from 8 mV to 6 mV above the input. As the input pair crossed over, the
preamplifier's swing pulled vdac 0.58 mV lower at typ, and the model counted that as array
capacitance. Its 12-bit carries came out below the transistor carries by 0.34 LSB (127-128) and
0.24 LSB (2047-2048) at typ, and by 0.33 to 0.37 LSB at fast. The three-step run now holds the
input at the reference, above every level that the parameters and carries use, so the pair is
steered the same way at every strobe. A hand run of the three-step deck at typ then gave a carry
error of 0.06 LSB, and the transistor carries moved by at most 0.015 LSB between the two inputs.
An input at each code's own level, as in conversion, moved the step-2 zero level by 150 uV, and
parameters taken from codes at different inputs then missed by 0.41 LSB.

The first code after the operating point reads its cleared step at -84 uV, against -161 uV for
every later code 0 at typ, and its first shared step 30 uV higher, so the three-step run starts
with a lead-in code that the model does not use. In the 10-bit run the same first code moves the
shared step by only 2.6 uV (carry error 0.1185 against 0.1175 LSB with a lead-in), so that run is
left as it is.

## 53 Collapsed steps in the model's three-step run at fast

With the input at the reference, the three-step run stopped at fast (ff, 1.32 V, 85 C) with
"timestep too small" at node vdd, 2.7 ns after the share edge of step 1 of code 4095, where the
comparator's tail is off. With a 1 ns largest step it stopped at the same point of code 2112.
With 0.5 ns it ran through (hand runs on copies of the fast run folder), and the model bench then
completed at every corner, the three-step run taking 80 s at fast in place of 55 s.

## 54 The redundant trial and a falling hold

The repeated weight-4 trial recovers a weight dropped early when the held value later rises, but
the search only adds weights, so a weight kept early stays kept when the held value falls. On an
ideal array in the model at -9.2 V/s, 13 trials left 15 codes missing, and at fast, 1.08 V, where
th gives +11.3, -7.5 and -20.9 V/s at 0.05, 0.25 and 0.45 V, the nominal array missed 96 codes
(model bench at fast on the first three-step model). Trials 0 to 9 now compare 2 LSB above their
level and still add only their weight, so the last three trials correct a held value that moves
by up to 2 LSB either way before them. In the model this left no missing code on an ideal array at
+-9.2 and +-18 V/s, and with the fast 1.08 V drift the missing codes fell from 117 to 0. The
logic, its bench's reference search and the model take the lift together, and the logic bench
holds a falling case (2048.6 LSB at the sample, 1.3 LSB lower at the last strobe, code 2047) that
fails without it.

## 55 12-bit yield of the modelled array

Before the resized Ct, the modelled array missed INL within 1 LSB with no mismatch drawn (nominal
INL 1.63, 1.10 and 3.07 LSB at typ, slow and fast, at 1.08 V), from carries of +0.69 to +0.83 LSB
at typ and +1.33 to +1.49 at fast that repeat every 128 codes, and its 12-bit yield was 0, 18.4
and 0 %. The same 1000 draws on an ideal three-step array give 88.7 %, and 99 % needs 290 um2 per
unit (sigma 0.059 %), found by bisection with the draws scaled as 1/sqrt(area). The model prints
that area as ideal_array_area_for_99pct_12bit_um2.

## 56 S2 leakage while Ct is held

The dac bench now builds the 12-bit levels 0, 127, 128, 2047, 2048 and 4095 as three-step levels
and takes the carries 127-128 and 2047-2048 on the endpoint line of codes 0 and 4095. With the
drawn core as it was (Ct 10 x 10 um, S2 gate at vss in hold) the 12-bit carries read +0.74 and
+0.86 LSB at typ and +1.49 and +1.62 LSB at fast (12-bit LSB), and the 10-bit carries 0.18 and
0.20 LSB at typ and 0.36 and 0.39 LSB at fast (decks written by `signoff sim signoff/spidra.toml
dac` and run by hand with the previous nol in the cells file, extracted dac_core). The fast
corner sits about 0.9 LSB above the others, and a single Ct cannot bring every corner within
0.6 LSB.

At ff, 85 C an off NMOS leaks about 1 nA per um with its gate at its source, and S2 has up to
0.48 V across it for the whole reset clock in which Ct holds its charge. nol now drives S2's gate
from a level shifter and an inverter between vdd and a local rail vneg, made by a switched ratio
pump of the kind th uses (k = 0.18), with the NMOS devices at vneg in an isolated p-well. With
th's pump capacitors (20 and 86 fF) the S2 gate sat at -0.05 V in hold at fast: each S2 turn-off
puts about 11 fC of the s2 route onto vneg, and the off PMOS devices at vdd (the 2 um output
inverter and the 1 um shifter pull-up) leaked about 9 nA onto it, so vneg rose by 14 mV over one
reset clock. The 12-bit carries at fast went to +1.16 and +1.30 LSB. Pump capacitors twice th's
(38 and 173 fF), a 1 um output PMOS, a 0.5 um shifter pull-up and a 0.6 um output NMOS hold the
gate at -0.15 V through the hold at every corner, and the fast carries fell to +1.07 and +1.21
LSB. Going from 0 to -0.05 V took 0.32 LSB off the fast carries and from -0.05 to -0.15 V only
0.09 LSB more, so the rest of the fast corner's excess is not S2's channel leakage.

S1 opens 3.6 ns before S2 and S2 3.0 ns before SRST closes at ss, 1.08 V, 0 C (gates through
0.3 V, hand run of the slow deck with added measures), so the extra stages did not close the
phase gaps of note 9. The largest vdd - vneg over the bench is 1.41 V at typ, 1.27 V at slow
and 1.55 V at fast (s2_rail_span_v).

## 57 Operating point of the dac bench with the S2 rail

The first dac bench run with the rail at ss, 0 C went to NaN at its operating point. Runs of that
deck cut to 20 ns located it: with nol's isolbox taken out the point converged, and with the
previous nol it converged too. With the n-isolation on vss in place of vdd, which still reverses
the well junction by -vneg, the point converged at 1.08 V but not at 1.0 V (the slow run of the
1.0 V row). vneg reaches DC only through junctions and the keep device, as th's rails do (notes
28 and 41), and th's decks avoid the operating point by starting from a dead supply. The dac
bench instead holds vneg at 0 V for its operating point (`.ic`), as the rail is before its pump
has run, and the pump takes it to -0.157 V within 300 ns at slow, before the first level.

## 58 Ct from the three-step carries

Ct was sized from the dac bench's 12-bit carries at slow and fast on the extracted core, as the
review of the 12-bit mode asks, and not from q - c, which reads +0.020 to +0.022 and would make
Ct smaller. A copy of the fast deck with Ct drawn 10.2 um long in the extracted netlist (+3.0 fF)
moved the 12-bit carries from +1.16 and +1.30 to -1.29 and -1.13 LSB and the 10-bit carries
from +0.26 and +0.29 to -0.33 and -0.29 LSB, so each fF on Ct moves the 12-bit carries by about
-0.8 LSB and the 10-bit carries by about -0.2 LSB. With the rail of section 56 the 12-bit carries
of Ct at 10 um spanned +0.43 (slow, 127-128) to +1.21 LSB (fast, 2047-2048), whose middle needs
about 1 fF more. Ct is now 10 um by 10.065 um, drawn 65 nm longer downwards so that its top edge
and the switches beside it stay, and LVS, DRC and the kit-rule script pass on the new core.

The following table holds the carries of the final core (`signoff sim signoff/spidra.toml dac
--corner CORNER`, extracted dac_core with nol, dac_drv and cmp as schematics).

| Corner | 31-32 | 511-512 | 127-128 | 2047-2048 | S2 gate in hold | vdd - vneg, largest |
|--------|-------|---------|---------|-----------|-----------------|---------------------|
| typ    | -0.029 | -0.003 | -0.121 | +0.012 | -0.161 V | 1.414 V |
| slow   | -0.087 | -0.062 | -0.363 | -0.244 | -0.150 V | 1.271 V |
| fast   | +0.064 | +0.092 | +0.269 | +0.408 | -0.151 V | 1.545 V |

The 10-bit carries are in 10-bit LSB and the 12-bit carries in 12-bit LSB. The spread of the
12-bit carries over the corners is 0.77 LSB, of which S2's channel leakage now holds little
(section 56).

## 59 A 12-bit code judged on the 10-bit line

adc_modes and adc_startup first judged their 12-bit results on the 10-bit endpoint line of the
same run, scaled by four, with 4 LSB (12-bit) allowed, and counted them in the specification's
function and startup rows. In the clean-clone run of c502797 both missed at fast: the 12-bit code
of 20 mV read 175 against 168, and the first 12-bit result after a dead supply 815 against 810,
while typ and slow were within 3. A 12-bit conversion holds its sample twice as long as a 10-bit
one, and at fast the held value drifts up by about 6 LSB (12-bit) at low inputs (design notes,
section 48), so the two modes have different offsets and the 10-bit line cannot place a 12-bit
code. Both decks now read the held value and vdac at the last 12-bit strobe and count the result
wrong when the residue there exceeds 1.5 LSB (12-bit), which shows whether the search ended at the
held value's code, and the 12-bit codes themselves are judged by adc12 on their own endpoint line.
With that criterion the first 12-bit result after a dead supply still read a residue of 1.59 LSB at
fast (`signoff sim` by hand on 5976cc2), because the drift continues through the last two trials,
which the redundancy cannot follow. The 12-bit results therefore count in own rows,
function_12bit and startup_12bit, and the specification's rows keep the 5-bit and 10-bit results
they judged before. adc_startup converts its first frame in 10-bit mode again and adds a 12-bit
frame after the endpoint frames. adc_modes lost its last 12-bit frame, the over-range input above
full scale, which the logic bench covers, to keep CI's time: the whole run of c502797 took 48
minutes on 8 cores, with runs by hand beside it in its last ten minutes, and adc_modes alone 14
minutes a corner.

## 60 Whole-converter decks past the sign-off's run limit

The clean-clone run of 1ba1734 took 107 minutes, adc_modes 26 to 28 minutes a corner and adc10 24 to
26, where the run of 49fc000, with the same circuits and decks, had taken 48 minutes and 11 to 14.
The next whole run of 1ba1734 failed the converter's sign-off (spec) after 117 minutes, with every
planted fault caught; the part of its output that was read does not name the failed item. The
sign-off stops a deck's run at 30 minutes unless its bench sets minutes, and a stopped run fails its
rows. adc_modes at typ by hand on 1ba1734, beside three other decks, was stopped there.

Cause: the decks' length against ngspice's rate on them. 10 us of adc_modes at typ took 87 s by
hand, 34,118 Newton iterations over 10,328 time points (2,052 rejected), and 77 s of it loading the
device models (rusage). KLU was slower than the default solver (30 us in 7.3 against 6.0 minutes),
and a maximum step of 20 ns in place of 5 ns saved 6 % of the iterations and no time. adc_modes then
held 170 us of circuit time, adc10 165 and adc12 149, and the rate of one deck varied by two to one
between runs.

Fix: adc_modes keeps the 5-bit and 10-bit frames (101.6 us) and adc_modes12 takes the changes into
and out of 12-bit mode (122.6 us); adc10 keeps the endpoint line, the codes on it and the power
(101 us), and adc10_raw converts the ideal centres (69.4 us). Every whole-converter deck has 90
minutes. adc_modes12 also converts a 12-bit input above full scale, which adc_modes had left out for
CI's time (section 59), and a 12-bit frame cut by a reset, which no transistor deck held. At typ by
hand, four decks side by side, adc10 took 19.7 minutes, adc10_raw 13.3, adc_modes 19.1 and
adc_modes12 27.1, with the figures of before: codes on the line 0, raw code error 4 LSB, analog
power 7.47 uW, wrong codes 0, and in adc_modes12 no wrong result, 4095 above full scale and valid
low through the reset.

The clean-clone run of 8be92a8, which holds this fix, ended in SIGNOFF OPEN with exit 0 after 116
minutes: 82 for the converter's benches and 30 for its planted faults. Its whole-converter runs took
12 to 35 minutes each: adc10 17 to 18, adc10_raw 12 to 15, adc_modes 17 to 18, adc_modes12 24 to 28,
adc5 12, adc_startup 13 to 15 and adc12 33 to 35, so adc12, unchanged, would have run past the old
limit as well. Every row's figure in that run equals the one documented from the run of c502797.
adc_modes12 converts every result right at the three corners, and the residue of its 20 mV frame
reads 0.54, 0.47 and 0.09 LSB (12-bit) at typ, slow and fast, where adc_modes read 0.14 to 0.57 with
more frames before the same conversion.

## 61 CI past its time limit

CI's own run of the tree of 8be92a8 did not finish within its two hours, where the same `make test`
on a clean clone here had taken 116 minutes: 82 for the converter's benches and 30 for its planted
faults. The benches kept the 8 cores busy, and their runs added up to about 630 CPU minutes. The dac
bench, which the 30 mismatch samples at slow and the 1.0 V stretch row also run, simulated the whole
step sequence of 16.15 us, while its rows read only the first 6.15 us. Its 34 runs took 110 CPU
minutes. The faults' 30 minutes were the model bench under hold_gate_to_ground at three corners, one
after another, 9.4 minutes each with its seven decks run one at a time: 257 s for the three-step
levels (0.5 ns maximum step), 149 s for cmp_noise, 62 s for the two-step levels, 56 s for th, and
40 s of model arithmetic.

Fix: dac ends after code 1023 (6.15 us). dac12 runs the whole sequence at the three corners, and
prints code 16's step ratios, the 12-bit carries and the S2 rail, with the figures of before. The
12-bit carries of the mismatch samples are now `make mismatch-12bit`, outside CI. The model bench
writes its decks first and runs four at a time, one ngspice thread each, and its three-step levels
are two runs, the 12-bit carries and the 16C steps over their own code 0. The shorter dac run moved
the 10-bit carries by up to 0.0023 LSB, where the circuit and the stimulus are the same and only the
run's end time and saved vectors differ. The split three-step run moved the model's 12-bit step
ratios by under 1 %, its 12-bit SNDR by under 0.01 dB, and its 12-bit yield at typ, 1.08 V from 0.6
to 0.8 %.

The clean-clone run of b28ff58, which holds this fix, took 93 minutes: 79 for the benches and 12 for
the faults, where the model bench took 3.8 to 4 minutes a corner. The dac runs took 6 minutes in
place of 16. The benches' time fell by only 3 minutes, because adc12 started 36 minutes into the run,
after the benches of every locked row, and took 34 to 37 minutes a corner. th_kick, 11 minutes a
corner, started last, 68 minutes in. Its row now comes before the short benches' rows, since the
sign-off starts benches in the order of their rows. The clean-clone run of fe226d9, with that order,
took 78 minutes: 67 for the benches and 9 for the faults, with every figure of the run of b28ff58.
adc12 started 32 minutes in and took 26 to 30 minutes a corner.
