* defaults for a hand run, replaced by sign-off
.param vdd = {{ vdd }} cdet = {{ cdet }} vref = 0.8 overdrive = 0.005
.param preamble = 0 measured = 0 shift = 0 joined = 1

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
let preamble_charge = 0
let index = 0
let least = 1e30
let lift = 0

* vref + overdrive, and the side of the measured decision, from the sources
let goal = @vtarget[dc]
let side = 1
if goal lt @vvref[dc]
  let side = -1
end

* Charges from the design's baseline ({{ baseline }} V) and gain. The preamble puts
* out about {{ preamble }} V on the other side of vref, within 0 to {{ ceiling_fc }} fC.
let charge_a = (goal - {{ baseline }})/{{ gain }}
let preamble_charge = (goal - side*{{ preamble }} - {{ baseline }})/{{ gain }}
if charge_a lt 0
  let charge_a = 0
end
if charge_a gt {{ ceiling }}
  let charge_a = {{ ceiling }}
end
if preamble_charge lt 0
  let preamble_charge = 0
end
if preamble_charge gt {{ ceiling }}
  let preamble_charge = {{ ceiling }}
end
echo chain: $&preamble_charge C in the cycle before the measured one

* Calibration with the comparator's input on ground, so that out is the
* front end's alone. Its level at the clock peak of cycle 2 must come
* within {{ close_mv }} mV of vref + overdrive in at most {{ steps }} runs.
* The first step takes the slope between the preamble's held peak and the
* measured one, which lie on either side of vref + overdrive, or from the
* baseline before the charge where the preamble has no charge. The others
* are secant steps, kept between the charges found low and high. Near the
* baseline the held peak bends sharply, and a step that leaves the bracket
* bisects it.
alterparam preamble = $&preamble_charge
alterparam joined = 0
alterparam measured = $&charge_a
reset
tran {{ tstep }} {{ stop }} 0 {{ coarse }}
meas tran read_a find v(out) at={{ peak }}
meas tran base_a find v(out) at={{ base }}
meas tran pre_a find v(out) at={{ pre_peak }}
let held_a = read_a
let slope = {{ gain }}
if charge_a gt 0
  if (held_a - base_a)/charge_a gt 0
    let slope = (held_a - base_a)/charge_a
  end
end
if preamble_charge gt 0 and preamble_charge ne charge_a
  if (held_a - pre_a)/(charge_a - preamble_charge) gt 0
    let slope = (held_a - pre_a)/(charge_a - preamble_charge)
  end
end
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
  alterparam measured = $&charge_b
  reset
  tran {{ tstep }} {{ stop }} 0 {{ coarse }}
  meas tran read_b find v(out) at={{ peak }}
  let held_b = read_b
  if held_b lt goal
    let low = charge_b
  else
    let high = charge_b
  end
  if (held_b - held_a)/(charge_b - charge_a) gt 0
    let slope = (held_b - held_a)/(charge_b - charge_a)
  end
  let charge_a = charge_b
  let held_a = held_b
  let index = index + 1
end
let miss = held_a - goal
echo chain: calibration runs $&index
echo chain: $&charge_a C in the measured cycle puts out alone $&miss V from vref + overdrive

* The comparator on out, with the charge at its phase, then {{ shift_us }} us earlier
* and later. The lift is out with the comparator less out alone with the
* charge at its phase.
if abs(held_a - goal) le {{ close }}
  alterparam joined = 1
  foreach moved 0 -{{ shift }} {{ shift }}
    alterparam shift = $moved
    reset
    tran {{ tstep }} {{ stop }} 0 {{ coarse }}
    meas tran kicked find v(out) at={{ peak }}
    meas tran vp find v(outp) at={{ peak }}
    meas tran vn find v(outn) at={{ peak }}
    let lift = kicked - held_a
    let sense = side*(vp - vn)
    echo chain: charge phase moved $moved s
    echo chain: out lifted $&lift V by the comparator and sense $&sense V
    if sense lt least
      let least = sense
    end
  end
  let sense_v = least
  print sense_v
else
  echo chain: out alone missed vref + overdrive by more than {{ close_mv }} mV, so no figure is given
end
.endc
