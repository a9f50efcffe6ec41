* Rest point of XP and XN, for benches that can hold them where a release leaves them
* The including deck has vforce_xp and rforce_xp (1e30 ohm) from VREF to XP, and vforce_xn
* and rforce_xn from OUT to XN. This block runs before the deck's own control block, prints where
* the devices alone put XP and XN, and leaves rest_xp and rest_xn (volts) for that block.
* At 27 C the devices carry femtoamps there and a free operating point moves by tens of
* millivolts with the tolerances, so each node is forced through its hold and its rest point
* is where the hold's current crosses zero, found by regula falsi at tight tolerances.

.control
alter rforce_xp = 1
alter rforce_xn = 1
option abstol=1e-17 gmin=1e-19 reltol=1e-5 vntol=1e-9

* XP: bracket in 100 mV steps, then regula falsi
dc vforce_xp -0.1 0.4 0.1
meas dc crossing when i(vforce_xp)=0 cross=1
let low = crossing - 0.1
let high = crossing + 0.1
set low = "$&low"
set high = "$&high"
alter vforce_xp dc = $low
op
let current = i(vforce_xp)
set current_low = "$&current"
alter vforce_xp dc = $high
op
let current = i(vforce_xp)
set current_high = "$&current"
set guess = 0
repeat 12
  set previous = $guess
  let guess = ($low * $current_high - $high * $current_low) / ($current_high - $current_low)
  set guess = "$&guess"
  alter vforce_xp dc = $guess
  op
  let current = i(vforce_xp)
  set current_guess = "$&current"
  if $current_guess * $current_low > 0
    set low = $guess
    set current_low = $current_guess
    let current = $current_high / 2
    set current_high = "$&current"
  else
    set high = $guess
    set current_high = $current_guess
    let current = $current_low / 2
    set current_low = "$&current"
  end
end
set rest_xp = $guess
let step_uv = 1e6 * abs($guess - $previous)
let rest_mv = 1000 * $guess
echo "rest_xp_step_uv = $&step_uv"
echo "rest_xp_from_vref_mv = $&rest_mv"

* XN: bracket in 100 mV steps, then regula falsi
dc vforce_xn -0.2 0.4 0.1
meas dc crossing when i(vforce_xn)=0 cross=1
let low = crossing - 0.1
let high = crossing + 0.1
set low = "$&low"
set high = "$&high"
alter vforce_xn dc = $low
op
let current = i(vforce_xn)
set current_low = "$&current"
alter vforce_xn dc = $high
op
let current = i(vforce_xn)
set current_high = "$&current"
set guess = 0
repeat 12
  set previous = $guess
  let guess = ($low * $current_high - $high * $current_low) / ($current_high - $current_low)
  set guess = "$&guess"
  alter vforce_xn dc = $guess
  op
  let current = i(vforce_xn)
  set current_guess = "$&current"
  if $current_guess * $current_low > 0
    set low = $guess
    set current_low = $current_guess
    let current = $current_high / 2
    set current_high = "$&current"
  else
    set high = $guess
    set current_high = $current_guess
    let current = $current_low / 2
    set current_low = "$&current"
  end
end
set rest_xn = $guess
let step_uv = 1e6 * abs($guess - $previous)
let rest_mv = 1000 * $guess
echo "rest_xn_step_uv = $&step_uv"
echo "rest_xn_from_out_mv = $&rest_mv"

* Back to open forcing paths and the configuration's tolerances
alter vforce_xp dc = 0
alter vforce_xn dc = 0
alter rforce_xp = 1e30
alter rforce_xn = 1e30
option abstol=1e-12 gmin=1e-15 reltol=1e-3 vntol=1e-6
.endc
