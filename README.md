# Spidra

Spidra is a SAR ADC channel for neural-recording sensor arrays on IHP SG13G2, small and frugal
enough for hundreds of channels on one die. It converts 0 to 0.5 V against a 0.5 V reference from
a 1.08 to 1.32 V supply, at 62.5 kS/s in 10-bit mode, 41.7 kS/s in 12-bit mode or 250 kS/s in
5-bit mode from a 4 MHz clock. Its DAC is the multi-step binary-weighted capacitive DAC of
"Multi-step Binary-weighted Capacitive Digital-to-Analog Converter Architecture" (Section II): 31
cap_cmim units and a terminating unit Ct resolve ten bits in two charge-sharing steps and twelve
bits in three.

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

The main results are listed in the following table, over the typ, slow and fast corners. They come
from the runs named in section 1. The datasheet,
[doc/datasheet.md](doc/datasheet.md), holds the rest.

| Parameter | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| Resolution, rate | | 10 bits at 62.5 kS/s, 12 bits at 41.7 kS/s, 5 bits at 250 kS/s | | | | |
| DNL at the carries 31-32 and 511-512, comparator's hold-side input at 0.25 V | 0.029 | 0.029 | 0.093 | LSB | <= 0.6 | extracted core |
| The same, 30 mismatch samples at slow | 0.028 | | 0.467 | LSB | <= 1 | extracted core |
| 12-bit DNL at the carries 127-128 and 2047-2048, hold-side input at 0.25 V | 0.121 | 0.121 | 0.408 | LSB (12-bit) | <= 0.6 (own) | extracted core |
| Code error at 31, 32, 511, 512 on the endpoint line | 0 | 0 | 1 | LSB | <= 1 | extracted core |
| 12-bit code error at 127, 128, 2047, 2048 on the endpoint line | 1 | 1 | 2 | LSB (12-bit) | <= 1 (own, open) | extracted core |
| Wrong 5-bit and 10-bit conversions: modes, reset, dead supply | | 0 | 0 | | 0 | extracted core |
| Comparator noise, boost low | 0.090 | 0.093 | 0.108 | mV rms | <= 0.2 | schematic |
| Comparator noise, boost high | 0.072 | 0.077 | 0.091 | mV rms | <= 0.10 | schematic |
| Sampling error, 29.3 kHz full-scale sine, slow | | 0.344 | | LSB | <= 0.5 | schematic |
| Hold node at the last decision | 0.159 | 0.203 | 1.534 | LSB | <= 0.25 (own, open at fast) | schematic |
| Analog power, 10-bit and 12-bit mode, typ | | 7.47 and 15.9 | | uW | <= 10 and <= 20 (own) | extracted core |
| Logic power, 10-bit mode, typ | | 7.84 | | uW | <= 8 (own) | routed netlist |
| Model SNDR, 10-bit and 12-bit | 58.4 and 61.5 | 59.1 and 63.9 | 59.3 and 64.8 | dB | >= 56 and >= 62 dB (own, open at fast) | model |
| Model yield, 10-bit and 12-bit (1000 draws at 1.08 V) | 100 and 0 % | 100 and 0.8 % | 100 and 31.4 % | | >= 99 %, 12-bit stretch | model |
| Open: raw code error against ideal centres | 4 | 4 | 5 | LSB | <= 1 (own) | extracted core |
| Drawn core area | | 14024 | | um2 | | layout |

## 1 Status

The analog blocks are hand-written SPICE on sg13_lv devices and kit passives. dac_core, the
capacitor array with its switches, is drawn by a klayout.db script and simulated extracted in every
bench that holds it, and the blocks not yet drawn carry estimated wire loads. The control logic is
synthesisable SystemVerilog with clock-gated registers, co-simulated with the circuit in ngspice
through d_cosim and Icarus, and taken through the kit's stock OpenROAD flow. A Python model, fed at
every corner by block runs on the sign-off's own netlist, carries the records too long for
transistors: 1000 mismatch draws over all codes and coherent sine records in both modes.

Every figure of the datasheet and the table above comes from the run of `make test` on a clean clone
of commit fe226d9 (78 minutes on 8 cores, with nothing beside it), except the power by block, which
comes from `make power` at a9e06e2, and the 12-bit carries with mismatch, which come from `make
mismatch-12bit` at 9ddfb49. That run ended with `signoff run signoff/dac_core.toml` in SIGNOFF PASS
and `signoff run signoff/spidra.toml` in SIGNOFF OPEN, 32 of its 37 items passed and every planted
fault caught. The converter is not signed off. Every row of the specification is met at every corner
and in its mismatch samples. The same run of 8be92a8 had taken 116 minutes, and CI's own run of that
tree did not finish within its two hours. The DAC's mismatch samples now simulate the two-step codes
alone, and the model bench runs its decks side by side (design notes, section 61). signoff/pending
lists the rows still open: the raw code error against ideal centres, the hold node at the last
decision at fast (1.53 LSB against 0.25 after four recorded attempts, a hold-node leakage of about
100 pA at 85 C from four devices, design notes section 48), the 12-bit codes at slow (2 LSB against
1), the model's 12-bit SNDR at fast (61.5 against 62 dB) and the first 12-bit result after a dead
supply at fast, the last three first figures with no design attempt yet, `make crossings`, not rerun
with the 12-bit carries, and the CI time. Simulator stops with a collapsed time step at the diode of
th's isolated p-well were met again and are described in the design notes, sections 42, 44, 45 and
49; the present isolation ties its n-well to vss.

The six planted faults are each caught in the same run, as listed in the following table.

| Fault (a patch on a copy) | Caught by |
|---|---|
| preamplifier diode and sink widths exchanged | preamp_stability |
| hold-gate driver NMOS with its source on vss in place of vneg | model_yield (the model's hold drift from th) |
| w loaded on the rising clock edge | logic_bench |
| comparator tail gated off at the sampling edge | logic_bench |
| the 12-bit search repeating its weight-2 trial in place of the weight-4 one | logic_bench |
| a substrate tie left out of dac_core | the kit's LU.b rule (signoff/dac_core.toml) |

The design review is in doc/design_review.rst, and every design failure met on the way, with its
cause and fix, in doc/notes.md.

## 2 Set-up

The project needs ngspice 45 with its XSPICE code models and Icarus Verilog 13 (its libvvp serves
d_cosim), KLayout with its Python module `klayout` (set `PYTHON_EXE` to a Python that has it),
OpenROAD, Yosys and OpenROAD-flow-scripts under `FLOW_HOME`, the IHP SG13G2 PDK under `PDK_ROOT`,
Python 3 with NumPy (and matplotlib for `make plots`), GNU make, and `signoff`, the project's
sign-off tool. signoff runs the benches at every corner, builds nothing itself, and holds each
figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that
ends in `SIGNOFF OPEN` has every miss listed in `signoff/pending`.

The commands are listed below.

    make layout      # draws build/layout/dac_core.gds
    make demo        # four 10-bit conversions of the whole converter at typ, a few minutes
    make logic-test  # the logic bench and reset test, as the sign-off runs them
    make crossings   # block benches at the corner crossings, writes doc/crossings.md
    make mismatch-12bit  # dac12's 12-bit carries in 30 mismatch samples at slow
    make power       # analog power by block at the typical corner
    make plots       # renews the datasheet's curves from the last sign-off and power runs
    make picture     # renews doc/dac_core.png from the drawn GDS
    make route-capacitance  # capacitance per um of test lines, the basis of the wire loads

The tests, as CI runs them:

    make test

This runs the known-answer tests of the model's measurement code, of the endpoint-line
measurement and of the sine fit of th_sine, the tests of layout/kit_rules.py on its clean and violating cases and then the script
on the drawn core, prints signoff/pending, and ends with `signoff run` on the drawn core and on
the whole converter at all corners with mismatch, which also runs the model, the logic bench and
the OpenROAD flow and plants every fault. Its last line is the converter's verdict.

## 3 Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: th, nol, dac_drv, dac_core, cmp, the top spidra, and routes (estimated loads between blocks) |
| rtl/ | control logic |
| model/ | the model, its sign-off bench and level deck, and the script of the datasheet's curves |
| flow/ | the stock OpenROAD flow of the control logic: configuration, SDC and the bench script |
| layout/ | dac_core.py (the drawn core), kit_rules.py (LU.b and wide-metal spacing), plot_dac_core.py (the picture), route_capacitance.py (capacitance per um of test lines) |
| benches/ | ngspice decks, the d_cosim wrapper and its bridges, the logic bench, crossings.toml and the generator of doc/crossings.md, datasheet.toml for the power run, and demo.toml with demo.sh for `make demo` |
| signoff/ | sign-off configurations of the converter and the drawn core, the locked limits and the list of open items |
| tests/ | model (model measurement code), endpoints (endpoint-line measurement), sine_fit (sine fit of held samples), kit_rules, cases (test inputs), faults (planted faults, each a patch that the sign-off applies to a copy) |
| doc/ | datasheet and its curves, design review, design notes, the crossings table and the layout picture |
