* ============================================================================
* endpoints.ctl  -  Endpoint line of the converter from two conversions
* ============================================================================
* Included in the control section of a whole-ADC deck after its transient. It
* needs frame_low and frame_high, the start times of two frames of one mode that
* convert inputs next to the first and last transitions, fall_low and
* fall_high, the falls of valid that read them out, result, the code vector of
* that mode, sample_clock and strobe_clock, the frame's sample clock and the
* clock whose falling edge strobes its last trial, and tck and lsb. It leaves
* edge_low, m_low and step_v, and the line as line_gain and line_shift.

meas tran code_low  find result when v(valid)=0.5 fall=$&fall_low
meas tran code_high find result when v(valid)=0.5 fall=$&fall_high

* The last trial compares vhold with the level of code c|1, where c is the
* result (in 12-bit mode too, since every weight before the last is even). The
* sampled input minus the residue at that strobe is the input of
* that code's transition, pedestal and hold drift included. The comparator's
* offset is the one term that the residue cannot show.
let sample_low  = frame_low  + sample_clock * tck - 10e-9
let sample_high = frame_high + sample_clock * tck - 10e-9
let strobe_low  = frame_low  + strobe_clock * tck + 124e-9
let strobe_high = frame_high + strobe_clock * tck + 124e-9
meas tran vin_low   find v(vin_s)      at=$&sample_low
meas tran hold_low  find v(xadc.vhold) at=$&strobe_low
meas tran dac_low   find v(xadc.vdac)  at=$&strobe_low
meas tran vin_high  find v(vin_s)      at=$&sample_high
meas tran hold_high find v(xadc.vhold) at=$&strobe_high
meas tran dac_high  find v(xadc.vdac)  at=$&strobe_high

let m_low     = code_low  + 1 - (code_low  - 2 * floor(code_low  / 2))
let m_high    = code_high + 1 - (code_high - 2 * floor(code_high / 2))
let edge_low  = vin_low  - (hold_low  - dac_low)
let edge_high = vin_high - (hold_high - dac_high)
let step_v    = (edge_high - edge_low) / (m_high - m_low)

* code k lies between its transition and the next, so its centre on the line is
* edge_low + (k - m_low + 0.5) * step_v = (k + 0.5) * lsb * line_gain + line_shift
let line_gain  = step_v / lsb
let line_shift = edge_low - m_low * step_v
let first_edge_lsb = edge_low / lsb
let gain_error_pct = (line_gain - 1) * 100
