* small_signal: stack_pa with the networks of the transient benches between two
* 50 ohm ports, at 25 C and at 75 C

* The driver writes point.spice into the run's folder: the corner's models, the
* cells, benches/networks.inc, the two ports, and a control block that names the
* Q1 devices (q1_devices), the two temperatures, the sp sweep and the servo's
* tolerance and step count.
.include point.spice

* RUN
* One op and one sp sweep at 25 C with B1 at its design voltage; the same at 75 C
* with B1 held there (fixed VBE); then B1 is servoed until the Q1 collector current
* at 75 C equals its value at 25 C (constant IC), and the sweep is run again. Each
* option temp is set after the last reset, which would return the corner's own
* temperature. The driver reads the printed values and the three wrdata files.
.control
set num_threads=1
set numdgt=12

* 25 C
option temp=$t_low
op
let ic_q1 = 0
foreach device $q1_devices
  let ic_q1 = ic_q1 + @q.xdut.xcore.{$device}.qnpn13g2[ic]
end
let ic_q1_low = ic_q1
let vb1_low = v(vb1)
print ic_q1_low vb1_low v(mid) v(b2)
* a vector of another plot is read as PLOT.NAME; a variable would keep only six digits
set low = $curplot
sp lin $sp_points $sp_start $sp_stop
wrdata s_low.txt s_1_1 s_2_1 s_1_2 s_2_2

* 75 C, B1 at its 25 C voltage
option temp=$t_high
op
let ic_q1 = 0
foreach device $q1_devices
  let ic_q1 = ic_q1 + @q.xdut.xcore.{$device}.qnpn13g2[ic]
end
let ic_q1_fixed = ic_q1
let vb1_fixed = v(vb1)
print ic_q1_fixed vb1_fixed v(mid) v(b2)
set fixed = $curplot
sp lin $sp_points $sp_start $sp_stop
wrdata s_fixed.txt s_1_1 s_2_1 s_1_2 s_2_2

* 75 C, B1 servoed: a secant on ln(IC) against the B1 voltage from the fixed-VBE
* point (a) and a first step (b) that takes 40 mV for each factor e of current.
* Each op makes a new plot, so the state is carried over from the last one.
let target = ln({$low}.ic_q1_low)
let v_a = {$fixed}.vb1_fixed
let l_a = ln({$fixed}.ic_q1_fixed)
let v_b = v_a - 0.04 * (l_a - target)
let servo_steps = 0
repeat $servo_most
  set last = $curplot
  alter vb1 dc = {$last}.v_b
  op
  let target = {$last}.target
  let v_a = {$last}.v_a
  let l_a = {$last}.l_a
  let v_b = {$last}.v_b
  let servo_steps = {$last}.servo_steps + 1
  let ic_q1 = 0
  foreach device $q1_devices
    let ic_q1 = ic_q1 + @q.xdut.xcore.{$device}.qnpn13g2[ic]
  end
  let l_b = ln(ic_q1)
  if abs(l_b - target) < $servo_tolerance
    break
  end
  let slope = (l_b - l_a) / (v_b - v_a)
  let v_a = v_b
  let l_a = l_b
  let v_b = v_b - (l_b - target) / slope
end
let ic_q1_high = ic_q1
let vb1_high = v(vb1)
print ic_q1_high vb1_high v(mid) v(b2) servo_steps
sp lin $sp_points $sp_start $sp_stop
wrdata s_high.txt s_1_1 s_2_1 s_1_2 s_2_2
echo checkpoint 1
quit
.endc

.end
