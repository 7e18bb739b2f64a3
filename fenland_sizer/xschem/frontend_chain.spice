* defaults for a hand run, replaced by sign-off
.param vdd = {{ vdd }} cdet = {{ cdet }} vref = 0.8 overdrive = 0.005
.param preamble = 0 measured = 0 shift = 0 late = 0

.control
set num_threads=1

* Every vector that the runs keep is made before the first analysis, so that
* it lives in the const plot. No name is that of a node.
let goal = 0
let side = 0
let charge_a = 0
let charge_b = 0
let held_a = 0
let held_b = 0
let slope = 0
let low = 0
let high = 0
let measured_charge = 0
let preamble_charge = 0
let index = 0
let least = 1e30
let faults = 0

* Calibration on cycle 1, read {{ decision_us }} us after the clock minimum. The first
* charge is that of the gain row and the next a step of the design's gain;
* the others are secant steps, kept between the charges found low and high.
* The runs stop once the held peak lies within {{ close_mv }} mV of vref + overdrive,
* or after {{ steps }} runs. They keep the comparator, whose kickback moves out
* before the read.
let charge_a = {{ gain_charge }}
alterparam preamble = $&charge_a
reset
tran {{ tstep }} {{ calibrate }} 0 {{ coarse }}
meas tran read_a find v(out) at={{ read }}
let held_a = read_a
let slope = {{ gain }}

* vref + overdrive, and the side of the measured decision
let goal = v(target)[0]
let side = 1
if v(target)[0] lt v(vref)[0]
  let side = -1
end

* Near the baseline the held peak bends sharply, and a secant step can leave
* the bracket; bisection takes over there. A step below 0 tries 0, where the
* baseline may lie within reach of vref + overdrive.
let low = 0
let high = {{ high }}
if held_a lt goal
  let low = charge_a
else
  let high = charge_a
end
let index = 1
while index lt {{ steps }} and abs(held_a - goal) gt {{ close }}
  let charge_b = charge_a + (goal - held_a)/slope
  if charge_b lt 0
    let charge_b = 0
  end
  if charge_b lt low or charge_b gt high
    let charge_b = (low + high)/2
  end
  if charge_b eq charge_a
    break
  end
  alterparam preamble = $&charge_b
  reset
  tran {{ tstep }} {{ calibrate }} 0 {{ coarse }}
  meas tran read_b find v(out) at={{ read }}
  let held_b = read_b
  if held_b lt goal
    let low = charge_b
  else
    let high = charge_b
  end
  if charge_b ne charge_a
    if (held_b - held_a)/(charge_b - charge_a) gt 0
      let slope = (held_b - held_a)/(charge_b - charge_a)
    end
  end
  let charge_a = charge_b
  let held_a = held_b
  let index = index + 1
end
echo chain: calibration runs $&index
let measured_charge = charge_a + (goal - held_a)/slope
if measured_charge lt 0
  let measured_charge = 0
end
if measured_charge lt low or measured_charge gt high
  let measured_charge = (low + high)/2
end
let preamble_charge = charge_a + (goal - side*{{ preamble }} - held_a)/{{ gain }}

* The preamble stays within 0 to {{ ceiling_fc }} fC.
if preamble_charge lt 0
  let preamble_charge = 0
end
if preamble_charge gt {{ ceiling }}
  let preamble_charge = {{ ceiling }}
end
echo chain: $&measured_charge C in the measured cycle and $&preamble_charge C in the one before

* Chain with the charge at its phase, then {{ shift_us }} us earlier and later. The
* held peak of the first run must land within {{ landing_mv }} mV of vref +
* overdrive; the comparator's kickback moves that of the others. late takes
* the breakpoints of cycle 1 past the end of the run, since the preamble
* needs no fine steps.
alterparam preamble = $&preamble_charge
alterparam measured = $&measured_charge
alterparam late = 1
foreach moved 0 -{{ shift }} {{ shift }}
  alterparam shift = $moved
  reset
  tran {{ tstep }} {{ stop }} 0 {{ coarse }}
  meas tran landed find v(out) at={{ held }}
  meas tran vp find v(outp) at={{ peak }}
  meas tran vn find v(outn) at={{ peak }}
  let miss = landed - goal
  let sense = side*(vp - vn)
  echo chain: charge phase moved $moved s and held peak $&miss V from vref + overdrive give sense $&sense V
  if $moved eq 0 and abs(miss) gt {{ landing }}
    let faults = faults + 1
  end
  if sense lt least
    let least = sense
  end
end

if faults eq 0
  let sense_v = least
  print sense_v
else
  echo chain: the held peak missed vref + overdrive by more than {{ landing_mv }} mV so no figure is given
end
.endc
