# Spidra

Spidra is a compact 10-bit SAR ADC channel for neural-recording sensor arrays on IHP SG13G2.
Hundreds of channels share one die, so the converter is small and keeps its linearity at the
bottom of a 1.08 to 1.32 V supply. Its DAC is the multi-step binary-weighted capacitive DAC of
"Multi-step Binary-weighted Capacitive Digital-to-Analog Converter Architecture" (Section II):
a 5-bit array of 31 cap_cmim units and a terminating unit Ct resolves ten bits in two
charge-sharing steps, so 32 units do the work of 1024. A mode input selects 10-bit conversion at
62.5 kS/s or single-step 5-bit conversion at 250 kS/s from a 4 MHz clock. The input range is 0 to
0.5 V against a 0.5 V reference.

The analog blocks are hand-written SPICE on sg13_lv devices and kit passives, and dac_core, the
capacitor array with its switches, is drawn by a klayout.db script and simulated extracted in every
bench that holds it. The control logic is synthesisable SystemVerilog, co-simulated with the
circuit in ngspice through d_cosim and Icarus.

## 1 Block diagram

The blocks are connected as shown below. Every logic output enters the analog blocks through a
transistor gate.

```
 vin --10k--+--[th]--vhold-----------------------> inp [cmp] dout ----> +-------------+
            |   | balance switch                       ^   ^ lclk ^ rst |             |--> data[9:0]
            |   +-----------------+---vdac-----------> inn |            | spidra_ctrl |--> valid
            |                     |                        |            |    (SV)     |<-- mode
 vref --> [dac_drv] --bp[4:0]--> [dac_core]                |            |             |<-- rst_n
            ^ w[4:0]   ^ en       ^ rst s1 s2              |            +-------------+
            |          +---------[nol]---------------------+                  ^ clk
            |                      ^ share clear cmp_en clk                   |
            +----------------------+--- from spidra_ctrl ---------------------+
```

## 2 Results

Every figure in this section comes from one run of `make test` (the CI command) on a clean clone
of commit 925330e; later commits change only documents and the wording of signoff/pending. The
run signs off the drawn core with `signoff run signoff/dac_core.toml` and then the converter with
`signoff run signoff/spidra.toml`. Every bench that holds the array (dac, adc10, adc5, adc_modes,
adc_startup) simulates dac_core as extracted from its layout by the sign-off's extraction
(capacitance only); th, cmp, nol and dac_drv are schematics, whose routes to the array carry
estimated loads in spice/spidra.sp. The model is not built yet. The corners are typ (tt, 1.2 V,
27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs). The
results are listed in the following table.

| Row | Limit | typ | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|
| carry_dnl, DNL at 31-32 and 511-512 (LSB) | <= 0.6 | 0.065 | 0.017 | 0.260 | extracted core | met |
| carry_dnl_mismatch, 30 fixed-seed samples at slow (LSB) | <= 1 | | 0.037 to 0.396 | | extracted core | met |
| carry_dnl_1v0, typ at 1.0 V (LSB, stretch) | <= 1 | 0.045 | | | extracted core | met |
| function_typ and function, wrong conversions | 0 | 0 | 0 | 0 | extracted core | met |
| codes_10bit, codes 31, 32, 511, 512 after endpoint removal (LSB) | <= 1 | 0 | 0 | 0 | extracted core | met |
| codes_10bit_raw, own row, the same codes against ideal centres (LSB) | <= 1 | 2 | 2 | 3 | extracted core | missed, see below |
| startup, wrong first 10-bit and 5-bit results from a dead supply | 0 | 0 | 0 | 0 | extracted core | met |
| codes_5bit, wrong conversions of 16 at 250 kS/s | 0 | 0 | 0 | 0 | extracted core | met |
| power, analog supply and reference, 10-bit mode (uW) | <= 20 at typ | 15.13 | 8.49 | 30.38 | extracted core | met (held at typ) |
| noise, comparator input-referred (mV rms) | <= 0.2 | 0.158 | 0.148 | 0.185 | schematic | met |
| preamp_stability, hysteresis, 30 samples at slow and at fast (LSB) | <= 0.25 | | 0.0097 to 0.0119 | 0.0062 to 0.0070 | schematic | met |
| hold_droop, own row: 0.25 V sampled, input then 0 V (LSB) | <= 0.5 | 0.0031 | 0.0014 | 0.087 | schematic | met |
| rail_stress, own row: largest vdd - vneg (V) | <= 1.6 | 1.417 | 1.275 | 1.543 | schematic | met |
| rail_junctions, own row: forward current at vneg (pA) | <= 30 | 0.0007 | 0.0003 | 0.013 | schematic | met |
| strobe_kick, own row: hold node at the last decision (LSB) | <= 0.25 | 0.039 | 0.032 | 0.220 | schematic | met |
| decisions and decisions_held, own rows (wrong decisions) | 0 | 0 | 0 | 0 | schematic | met |
| model_yield, model_match, model_sndr | | | | | | not built |
| logic_bench, logic_reset, flow rows | | | | | | not built (the Icarus test in tests/logic passes 395 checks) |

The noise figure is the root sum of the preamplifier's .noise (0.150, 0.144 and 0.167 mV) and
the StrongARM's integration-phase noise referred through the preamplifier gain (0.051, 0.037 and
0.081 mV). The codes_10bit figures are 6e-14 LSB, a rounding residue of the endpoint line. The DAC
bench gives p = 0.119, 0.112 and 0.142 and q = 0.0028, 0.0040 and -0.0030 for the extracted core,
and a gain error at code 512 of -1.96, -1.78 and -2.25 LSB. That gain error is the raw code row's
2 to 3 LSB, which three draws of the top-plate wiring did not bring to 1 LSB, and which the
specification removes with the endpoint line. The planted circuit fault, the preamplifier's
diode and sink widths exchanged, is caught by preamp_stability (11.6 LSB at slow, 40 of 60
samples outside). Every open item is listed in signoff/pending.

### dac_core as drawn

![dac_core layout](doc/dac_core.png)

layout/dac_core.py draws the 31 units and Ct in common-centroid order inside a ring of dummy
units, with S1, S2, SRST and the dummy resistor beside Ct and substrate ties within 20 um of every
N+ area. `signoff run signoff/dac_core.toml`, in the same CI run, gives SIGNOFF PASS on the drawn
core alone: no DRC violation, LVS match (36 devices and 10 ports), 359.7 fF of extracted wiring,
an area of 14024 um2 (126.4 x 111.0 um), and carry_dnl on the extracted netlist of 0.065 (typ),
0.017 (slow) and 0.260 LSB (fast). Its planted layout fault, a substrate tie left out, is caught
by the kit's LU.b rule. layout/kit_rules.py measures LU.b and the wide-metal spacing rules on the
same GDS in CI.

### Corner crossings

`make crossings`, outside CI, runs the block benches th, cmp_noise, cmp_decide, cmp_hyst and dac
once at the crossings that the specification's ranges allow (ss at 0 C and 1.32 V, ff at 85 C and
1.08 V, and the passives against the transistors), with the extracted core. doc/crossings.md holds
every figure at every crossing. Every row that those benches carry is met there, the closest being
rail_stress at 1.559 V (ss, 0 C, 1.32 V), noise at 0.183 mV and carry_dnl at 0.244 LSB.

## 3 Set-up

The project needs ngspice 45 with its XSPICE code models and Icarus Verilog 13 (its libvvp serves
d_cosim), KLayout with its Python module `klayout` (set `PYTHON_EXE` to a Python that has it), the
IHP SG13G2 PDK under `PDK_ROOT`, Python 3, GNU make, and `signoff`, the project's sign-off tool,
which runs the benches at every corner, builds nothing itself, and holds each figure to the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in
`SIGNOFF OPEN` has every miss listed in `signoff/pending`.

The commands are listed below.

    make layout      # draws build/layout/dac_core.gds
    make demo        # a 10-bit conversion run at the typical corner
    make crossings   # block benches at the corner crossings, writes doc/crossings.md
    make picture     # renews doc/dac_core.png from the drawn GDS

The tests, as CI runs them:

    make test

This runs the Icarus testbench of the control logic, the known-answer tests of the endpoint-line
measurement, the tests of layout/kit_rules.py on its clean and violating cases and then the script
on the drawn core, prints signoff/pending, and ends with `signoff run` on the drawn core and on
the whole converter at all corners with mismatch. Its last line is the converter's verdict.

## 4 Ports

The ports of the analog top `spidra` (spice/spidra.sp) are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| vin | in | analog input, 0 to 0.5 V |
| vref | in | DAC reference, 0.5 V |
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | in | 4 MHz clock |
| track, share, clear, cmp_en, w4..w0 | in | sequence from spidra_ctrl |
| dout | out | comparator decision, high when the held input is above the DAC level |

The ports of the control logic `spidra_ctrl` (rtl/spidra_ctrl.sv) are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| clk | in | 4 MHz clock |
| rst_n | in | reset, asserted asynchronously, released synchronously |
| mode | in | 1 for 10-bit conversion, 0 for 5-bit, sampled at the start of each frame |
| dout | in | comparator decision |
| track, share, clear, cmp_en, w[4:0] | out | sequence to the analog top |
| data[9:0] | out | result, a 5-bit code on data[9:5] with data[4:0] zero |
| valid | out | high for one clock when data holds a new result |

## 5 Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: th, nol, dac_drv, dac_core, cmp, and the top spidra |
| rtl/ | control logic |
| layout/ | dac_core.py (the drawn core), kit_rules.py (LU.b and wide-metal spacing), plot_dac_core.py (the picture) |
| benches/ | ngspice decks, the d_cosim wrapper and its bridges, crossings.toml and the generator of doc/crossings.md |
| signoff/ | sign-off configurations of the converter and the drawn core, the locked limits and the list of open items |
| tests/ | logic (control logic), endpoints (endpoint-line measurement), kit_rules and cases (the kit-rule script), faults (planted faults, each a patch that the sign-off applies to a copy) |
| doc/ | design review, design notes, the crossings table and the layout picture |
