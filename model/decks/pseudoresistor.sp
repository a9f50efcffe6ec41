* ZAPCAP model block: pseudo-resistor current against voltage, XP or XN side positive

.include header.spice
.include cells.spice

vb B 0 {vref}
va A B dc 0 ac 1
xresistor A B zapcap_pseudoresistor

.control
* conductance and capacitance from A to B at the operating point
op
ac lin 1 100 100
let admittance = -i(va)
let conductance = real(admittance)
let capacitance = imag(admittance) / (2 * pi * 100)
echo "pseudoresistor_siemens = $&conductance"
echo "pseudoresistor_farads = $&capacitance"

* The first point of a dc sweep is solved less tightly than the rest, so the sweep starts
* one step early and that point is dropped.
dc va -0.61 0.6 0.01
wrdata pseudoresistor_iv.txt -i(va)

* The same with gmin lowered, for the rest point
* At 27 C gmin's 1e-15 S carries as much current near 0 V as the devices do, so the rest point
* is taken from this sweep at 1e-19, as the steady bench runs, in 1 mV steps. At -20 C ngspice
* falls back on a transient op at some of its points, which are then off by up to 100 pA, so
* the distortion run keeps the sweep above and the model leaves such a rest point unresolved.
option gmin=1e-19
dc va -0.601 0.6 0.001
wrdata pseudoresistor_low_gmin_iv.txt -i(va)
.endc
.end
