* ZAPCAP model block: PR+ and PR- current against voltage, XP or XN side positive

.include header.spice
.include cells.spice

* PR+ from XP to VREF and PR- from XN to OUT, each an instance of its own so that each
* carries its own mismatch draw. The far ends sit at VREF, where OUT rests.
vfar_plus VREF_PLUS 0 {vref}
va_plus XP VREF_PLUS dc 0 ac 0
xresistor_plus XP VREF_PLUS zapcap_pseudoresistor
vfar_minus OUT_MINUS 0 {vref}
va_minus XN OUT_MINUS dc 0 ac 0
xresistor_minus XN OUT_MINUS zapcap_pseudoresistor

.control
* conductance and capacitance of each at the operating point
op
alter @va_plus[acmag] = 1
ac lin 1 100 100
let plus_admittance = -i(va_plus)
let plus_conductance = real(plus_admittance)
let plus_capacitance = imag(plus_admittance) / (2 * pi * 100)
echo "resistor_plus_siemens = $&plus_conductance"
echo "resistor_plus_farads = $&plus_capacitance"
alter @va_plus[acmag] = 0
alter @va_minus[acmag] = 1
ac lin 1 100 100
let minus_admittance = -i(va_minus)
let minus_conductance = real(minus_admittance)
let minus_capacitance = imag(minus_admittance) / (2 * pi * 100)
echo "resistor_minus_siemens = $&minus_conductance"
echo "resistor_minus_farads = $&minus_capacitance"

* The first point of a dc sweep is solved less tightly than the rest, so each sweep starts
* one step early and that point is dropped.
dc va_plus -0.61 0.6 0.01
wrdata resistor_plus_iv.txt -i(va_plus)
dc va_minus -0.61 0.6 0.01
wrdata resistor_minus_iv.txt -i(va_minus)

* Rest-point sweeps
* At 27 C gmin's 1e-15 S carries as much current near 0 V as the devices do, so the rest
* point is taken at gmin 1e-19 in 1 mV steps, and again with abstol and gmin ten times lower
* to show that it holds. The steady bench's tolerances (abstol 1e-18, reltol 1e-5) are not
* used here: at 27 C a dc sweep under them falls back on a transient op at about one point in
* ten and reads up to 0.5 nA there, while the points that converge agree with these sweeps.
* At -20 C most points of these sweeps fall back, and the model leaves the rest point
* unresolved.
option gmin=1e-19
dc va_plus -0.601 0.6 0.001
wrdata resistor_plus_rest_iv.txt -i(va_plus)
dc va_minus -0.601 0.6 0.001
wrdata resistor_minus_rest_iv.txt -i(va_minus)
option gmin=1e-20 abstol=1e-13
dc va_plus -0.601 0.6 0.001
wrdata resistor_plus_check_iv.txt -i(va_plus)
dc va_minus -0.601 0.6 0.001
wrdata resistor_minus_check_iv.txt -i(va_minus)
.endc
.end
