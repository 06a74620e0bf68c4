endpoints: a converter with known ends
* ============================================================================
* known.sp  -  Endpoint line from a converter with known ends
* ============================================================================
* Frames start at 10 us and 30 us. The low frame reads code 2, so its last
* trial is code 3, with 3.4 LSB sampled and +0.2 LSB of residue, an edge at
* 3.2 LSB. The high frame reads 1023, its own trial code, with 1019.5 LSB sampled
* and +0.5 LSB of residue, an edge at 1019 LSB.

.param lsb='0.5/1024'
.csparam lsb={lsb}

.subckt levels ref
Vhold vhold ref pwl(0 0 25.5u {0.2*lsb+0.1}  26u {0.2*lsb+0.1}  26.1u 0
+                        45.5u {0.5*lsb+0.3} 46u {0.5*lsb+0.3} 46.1u 0)
Vdac  vdac  ref pwl(0 0 25.5u 0.1            26u 0.1            26.1u 0
+                        45.5u 0.3            46u 0.3            46.1u 0)
.ends levels
Xadc 0 levels

Vin   vin_s 0 pwl(0 {3.4*lsb} 20u {3.4*lsb} 20.001u {1019.5*lsb})
Vcode code  0 pwl(0 0 26u 0 26.001u 2 46u 2 46.001u 1023)
Vvalid valid 0 pwl(0 0
+ 26.1u 0 26.101u 1 26.3u 1 26.301u 0
+ 46.1u 0 46.101u 1 46.3u 1 46.301u 0)

.control
tran 1n 50u
let tck        = 250e-9
let frame_low  = 10e-6
let frame_high = 30e-6
let fall_low   = FALL_LOW
let fall_high  = 2
let result       = v(code)
let sample_clock = 23
let strobe_clock = 63
.include ENDPOINTS
print m_low m_high edge_low step_v line_gain line_shift
.endc
.end
