* ============================================================================
* sine_fit.ctl  -  Sine fit of held samples and its largest residual
* ============================================================================
* Included in the control section of a deck after its transient. It needs
* sample_first, frame_period, frame_count, read_after, sine_frequency,
* sine_phase (degrees at time 0, as in a SIN source) and lsb, and reads v(vhold).

* ----------------------------------------------------------------------------
* Held values
* ----------------------------------------------------------------------------
* Each value is interpolated between the two time points around its read time.
* A read time past the end of the run leaves the fit out.
let sample_times = sample_first + frame_period * vector(frame_count)
let samples      = vector(frame_count)
let run_end      = time[length(time) - 1]
let read_count   = 0
let frame        = 0
while frame < frame_count
  let read_time = sample_times[frame] + read_after
  if read_time < run_end
    let after    = floor(mean(time lt read_time) * length(time) + 0.5)
    let before   = after - 1
    let weight   = (read_time - time[before]) / (time[after] - time[before])
    let samples[frame] = v(vhold)[before] + weight * (v(vhold)[after] - v(vhold)[before])
    let read_count = read_count + 1
  end
  let frame = frame + 1
end

* ----------------------------------------------------------------------------
* Least squares for offset, sine and cosine
* ----------------------------------------------------------------------------
let phase = 2 * pi * sine_frequency * sample_times + pi * sine_phase / 180
let sine_part   = sin(phase)
let cosine_part = cos(phase)
let m11 = frame_count
let m12 = mean(sine_part) * frame_count
let m13 = mean(cosine_part) * frame_count
let m22 = mean(sine_part * sine_part) * frame_count
let m23 = mean(sine_part * cosine_part) * frame_count
let m33 = mean(cosine_part * cosine_part) * frame_count
let b1  = mean(samples) * frame_count
let b2  = mean(samples * sine_part) * frame_count
let b3  = mean(samples * cosine_part) * frame_count

* symmetric cofactors, then Cramer's rule
let c11 = m22 * m33 - m23 * m23
let c12 = m13 * m23 - m12 * m33
let c13 = m12 * m23 - m13 * m22
let c22 = m11 * m33 - m13 * m13
let c23 = m12 * m13 - m11 * m23
let c33 = m11 * m22 - m12 * m12
let determinant = m11 * c11 + m12 * c12 + m13 * c13
let fit_offset  = (c11 * b1 + c12 * b2 + c13 * b3) / determinant
let fit_sine    = (c12 * b1 + c22 * b2 + c23 * b3) / determinant
let fit_cosine  = (c13 * b1 + c23 * b2 + c33 * b3) / determinant

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* The held sine is A sin(w (t - d)), so the cosine term is -A sin(w d).
let residual = samples - (fit_offset + fit_sine * sine_part + fit_cosine * cosine_part)
if read_count eq frame_count
  let sampling_error_lsb = vecmax(abs(residual)) / lsb
  let sine_amplitude_v   = sqrt(fit_sine * fit_sine + fit_cosine * fit_cosine)
  let sine_offset_v      = fit_offset
  let sampling_delay_ns  = 1e9 * atan(-fit_cosine / fit_sine) / (2 * pi * sine_frequency)
  print sampling_error_lsb sine_amplitude_v sine_offset_v sampling_delay_ns
else
  echo held values missing, read $&read_count of $&frame_count frames
end
