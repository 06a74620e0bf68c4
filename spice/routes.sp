* ============================================================================
* routes.sp  -  Estimated loads of the routes between blocks
* ============================================================================
* The floorplan places th and cmp north of the 126 x 111 um core at the vdac
* exit, dac_drv west of it at the collector ends and nol at its south-east
* corner beside the switches. The capacitance per um was measured with the
* core's extraction set-up on 100 um test lines (layout/route_capacitance.py).
* A line of a bus at 0.5 um pitch takes 0.22 fF/um at the edge and 0.37 fF/um
* in the middle, a lone Metal2 line 0.074 fF/um and a lone Metal3 line
* 0.066 fF/um. Each estimate goes once the routes are drawn and extracted.

.subckt routes vdac vhold bp4 bp3 bp2 bp1 bp0 s1 s2 rst en lclk dout vss

* array output and hold node
Cwire_vdac  vdac  vss 2.6f     $ estimate, 40 um Metal3, core exit to cmp and th
Cwire_vhold vhold vss 2.2f     $ estimate, 30 um Metal2, th to cmp

* bottom plates, a five-line Metal3 bus from the collectors to dac_drv
Cwire_bp4   bp4   vss 3.3f     $ estimate, 15 um, bus edge
Cwire_bp3   bp3   vss 5.6f     $ estimate, 15 um, bus middle
Cwire_bp2   bp2   vss 5.6f     $ estimate, 15 um, bus middle
Cwire_bp1   bp1   vss 5.6f     $ estimate, 15 um, bus middle
Cwire_bp0   bp0   vss 3.3f     $ estimate, 15 um, bus edge

* switch gates, a three-line Metal2 bus from nol to the core's switches
Cwire_s1    s1    vss 3.3f     $ estimate, 15 um, bus edge
Cwire_s2    s2    vss 5.6f     $ estimate, 15 um, bus middle
Cwire_rst   rst   vss 32f      $ estimate, 15 um to the core, then 130 um beside lclk up the east side to cmp

* drive enable and latch clock
Cwire_en    en    vss 31f      $ estimate, 140 um Metal2 along the south edge beside the core ring
Cwire_lclk  lclk  vss 29f      $ estimate, 130 um Metal2 beside rst up the east side to cmp

* comparator output to the logic
Cwire_dout  dout  vss 7.4f     $ estimate, 100 um lone Metal2

.ends routes
