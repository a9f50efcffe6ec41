* ZAPCAP model block: the open fast-settle switches seen from XP and XN

.include header.spice
.include cells.spice

vdda VDDA 0 {vdd}
vref VREF 0 {vref}

* S+ from XP to VREF, and S- from XN to OUT, each on its own copy. XP and XN sit on a source
* in series with a base at VREF, so that a femtoamp current is never read next to a node
* that carries microamps. The far ends have sources of their own, whose currents hold only
* what crosses the switch.
vbase_plus XP_BASE 0 {vref}
vxp XP XP_BASE dc 0 ac 0
vfar_plus VREF_PLUS 0 {vref}
xplus XP VREF_PLUS VREF_PLUS VREF_PLUS VDDA 0 0 VDDA VDDA 0 zapcap_switch

vbase_minus XN_BASE 0 {vref}
vxn XN XN_BASE dc 0 ac 0
vfar_minus OUT_MINUS 0 {vref}
xminus VREF XN OUT_MINUS VREF VDDA 0 0 VDDA VDDA 0 zapcap_switch

.control
* conductance and capacitance across each switch at the operating point
op
alter @vxp[acmag] = 1
ac lin 1 100 100
let plus_conductance = real(i(vfar_plus))
let plus_capacitance = imag(i(vfar_plus)) / (2 * pi * 100)
echo "switch_plus_siemens = $&plus_conductance"
echo "switch_plus_farads = $&plus_capacitance"
alter @vxp[acmag] = 0
alter @vxn[acmag] = 1
ac lin 1 100 100
let minus_conductance = real(i(vfar_minus))
let minus_capacitance = imag(i(vfar_minus)) / (2 * pi * 100)
echo "switch_minus_siemens = $&minus_conductance"
echo "switch_minus_farads = $&minus_capacitance"

* The first point of a dc sweep is solved less tightly than the rest, so each sweep starts
* one step early and that point is dropped.
dc vxp -0.61 0.6 0.01
wrdata switch_plus_iv.txt -i(vxp)
dc vxn -0.61 0.6 0.01
wrdata switch_minus_iv.txt -i(vxn)

* Rest-point sweeps, at gmin 1e-19 and again with abstol and gmin ten times lower
* gmin's 1e-15 S across the reverse-biased well junction adds 1 fA to the leakage, which is
* 40 fA at 85 C and 0.16 fA at 27 C.
option gmin=1e-19
dc vxp -0.601 0.6 0.001
wrdata switch_plus_rest_iv.txt -i(vxp)
dc vxn -0.601 0.6 0.001
wrdata switch_minus_rest_iv.txt -i(vxn)
option gmin=1e-20 abstol=1e-13
dc vxp -0.601 0.6 0.001
wrdata switch_plus_check_iv.txt -i(vxp)
dc vxn -0.601 0.6 0.001
wrdata switch_minus_check_iv.txt -i(vxn)
.endc
.end
