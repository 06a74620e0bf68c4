Spidra th_sine: sampling error for a full-scale sine near Nyquist
* ============================================================================
* th_sine.sp  -  Sampling error of th for a near-Nyquist sine
* ============================================================================

.include $ROOT/spice/th.sp
.param vdd=1.2 vref=0.5

* ----------------------------------------------------------------------------
* Frames and input
* ----------------------------------------------------------------------------
* 10-bit frames of 64 clocks, track high for clocks 0 to 22. Frame 0 starts at
* the ninth rising clock edge and lets the hold-gate rail settle. Frames 1 to 32
* are fitted, and the sine makes 15 periods in them, so every sample falls on
* another phase.
.param tck=250n tframe='64*tck' tstart='125n+8*tck' frames=32 periods=15
.param fsine='periods/(frames*tframe)' phase=-90
.param tedge=1n
.param tstop='tstart+frames*tframe+24*tck'

* supply, clock and track
* The supply starts from zero, as in the whole-converter decks. Track changes
* 1 ns after a rising clock edge behind 1 kohm, as the logic's output does.
Vdd  vdd_s 0 pwl(0 0 100n {vdd})
Rdd  vdd_s vdd 10
Cdd  vdd   0   1p
Vclk clk_s 0 pulse(0 {vdd} 125n 1n 1n 124n {tck})
Rclk clk_s clk 200
Vtrk trk_s 0 pulse(0 {vdd} {tstart+tedge} 1n 1n {23*tck-1n} {tframe})
Rtrk trk_s track 1k

* full-scale sine from the source impedance
* It starts at 0 V, so that the operating point with the dead supply is found.
Vin  vin_s 0 sin({vref/2} {vref/2} {fsine} 0 0 {phase})
Rin  vin_s vin 10k

* device under test, array on the balance switch
Xth  vin vhold vdac track clk vdd 0 th
Xarr vdac 0 cap_cmim w=56.6u l=56.6u

* constants for the control section
Vlsb    lsb_n    0 {vref/1024}
Vfirst  first_n  0 {tstart+tframe+23*tck+tedge}
Vframe  frame_n  0 {tframe}
Vsine   sine_n   0 {fsine}
Vframes frames_n 0 {frames}
Vphase  phase_n  0 {phase}

.tran 5n {tstop}

.control
save v(vhold) v(lsb_n) v(first_n) v(frame_n) v(sine_n) v(frames_n) v(phase_n)
run

* ----------------------------------------------------------------------------
* Fit of the held values
* ----------------------------------------------------------------------------
* Each held value is read 200 ns after its sampling edge, ahead of the next
* clock edge.
let lsb            = v(lsb_n)[0]
let sample_first   = v(first_n)[0]
let frame_period   = v(frame_n)[0]
let sine_frequency = v(sine_n)[0]
let frame_count    = v(frames_n)[0]
let sine_phase     = v(phase_n)[0]
let read_after     = 200e-9
.include $ROOT/benches/sine_fit.ctl
.endc
.end
