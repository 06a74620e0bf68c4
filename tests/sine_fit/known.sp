sine_fit: held samples of a known sine
* ============================================================================
* known.sp  -  Held samples of a known sine for the sine fit
* ============================================================================
* A staircase holds 0.26 + 0.2 sin(w (t_k - 60 ns) - 90 deg) from each sample
* time t_k = 10 us + k 16 us to the next, as a track-and-hold would. Two frames
* carry extra errors of SPIKE_A and SPIKE_B LSB, and FRAMES frames are fitted.

.param lsb='0.5/1024' tfirst=10u tframe=16u fsine='15/(32*16u)'
.param delay=60n frame_a=5 frame_b=12
.param spike_a=SPIKE_A spike_b=SPIKE_B

Bhold vhold 0 v = 0.26 + 0.2 * sin(2 * pi * fsine * (tfirst + tframe * floor((time - tfirst) / tframe) - delay) - pi / 2)
+ + spike_a * lsb * (u(time - tfirst - frame_a * tframe) - u(time - tfirst - (frame_a + 1) * tframe))
+ + spike_b * lsb * (u(time - tfirst - frame_b * tframe) - u(time - tfirst - (frame_b + 1) * tframe))
Rhold vhold 0 1k

.control
tran 10n STOP 0 10n
let lsb            = 0.5 / 1024
let sample_first   = 10e-6
let frame_period   = 16e-6
let frame_count    = FRAMES
let read_after     = 200e-9
let sine_frequency = 15 / (32 * 16e-6)
let sine_phase     = -90
.include SINE_FIT
.endc
.end
