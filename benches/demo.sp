Spidra demo: four 10-bit conversions at the typical corner
* ============================================================================
* demo.sp  -  Whole ADC, a few conversions printed as they finish
* ============================================================================

.include $ROOT/benches/adc_rig.inc
.param vdd=1.2 vref=0.5
.param lsb='vref/1024'

* frame timing as in the 10-bit code bench: a settling 5-bit frame 0, then
* 10-bit frames from t1, each result loaded at the frame's end
.param tframe=16u t0=875n t1='t0+4u'
.param in1=0.05 in2=0.17 in3=0.29 in4=0.41
.param tstop='t1+4*tframe+500n'
.csparam t1={t1} tframe={tframe} lsb={lsb} tstop={tstop}
.csparam in1={in1} in2={in2} in3={in3} in4={in4}

* controls
Vrst  rst_s  0 pwl(0 0 300n 0 301n {vdd})
Vmode1 mode1_s 0 0
Vmode0 mode0_s 0 pwl(0 0 {t0+2u} 0 {t0+2.001u} {vdd})

* Each input arrives during the conversion before it.
Vin vin_s 0 pwl(0 {in1}
+ {t1+0*tframe+10u} {in1} {t1+0*tframe+10.001u} {in2}
+ {t1+1*tframe+10u} {in2} {t1+1*tframe+10.001u} {in3}
+ {t1+2*tframe+10u} {in3} {t1+2*tframe+10.001u} {in4})

* ----------------------------------------------------------------------------
* Transient, stopped after each result
* ----------------------------------------------------------------------------
* The lines go to demo.txt as well, which is written at once, while the log
* is written when the run ends.
.control
save v(code) v(valid)
let inputs = vector(4)
let inputs[0] = in1
let inputs[1] = in2
let inputs[2] = in3
let inputs[3] = in4

* A stop condition stays true once met, so each is deleted before the next.
let wrong_conversions = 0
let frame = 1
let tpause = t1 + tframe + 300e-9
stop when time > $&tpause
tran 5n $&tstop uic
while frame le 4
  let result = v(code)[length(v(code)) - 1]
  let input = inputs[frame - 1]
  let ideal = floor(input / lsb)
  echo "conversion $&frame: input $&input V, code $&result, ideal $&ideal"
  echo "conversion $&frame: input $&input V, code $&result, ideal $&ideal" >> demo.txt
  if abs(result - ideal) gt 8
    let wrong_conversions = wrong_conversions + 1
  end
  let frame = frame + 1
  delete all
  if frame le 4
    let tpause = t1 + frame * tframe + 300e-9
    stop when time > $&tpause
    resume
  end
end
print wrong_conversions
if wrong_conversions gt 0
  echo "demo: a code was more than 8 LSB from its ideal"
  quit 1
end
.endc

.end
