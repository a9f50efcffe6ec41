ZAPCAP pseudo-resistor: resistance at 0 V and at 50 mV per device

* The stack is two devices, so 100 mV across it is 50 mV on each.
vb b 0 {vref}
va a b dc 0 ac 1
xpr a b zapcap_pseudoresistor

.control
* Small-signal resistance at 0 V from an AC run at the operating point. A difference of two
* DC currents a few millivolts apart is below the solver's resolution at -20 C and came out
* exactly zero there.
op
ac lin 1 1m 1m
let r0_tohm = 1 / real(-i(va)) / 1e12
echo "r0_tohm = $&r0_tohm"

* large-signal resistance with 100 mV across the stack, each way
* The first point of a dc sweep is solved less tightly than the rest, so the sweep starts
* one step early and that point is dropped.
dc va -200m 100m 100m
let current = -i(va)
let r50p_tohm = 100m / current[3] / 1e12
let r50n_tohm = -100m / current[1] / 1e12
echo "r50p_tohm = $&r50p_tohm"
echo "r50n_tohm = $&r50n_tohm"

* the same at 0 V with gmin ten times lower, to show the figure is not gmin's
option gmin=1e-16
op
ac lin 1 1m 1m
let r0_low_gmin_tohm = 1 / real(-i(va)) / 1e12
echo "r0_low_gmin_tohm = $&r0_low_gmin_tohm"
.endc
.end
