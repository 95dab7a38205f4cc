* Capacitance of the SG13G2 MIM capacitors
* Each cell's top plate is driven with 1 V of AC at 1 MHz and its bottom plate
* grounded, so the top plate's current gives the capacitance between the plates.
* Beside each cell one kit cap_cmim of the drawn plate, w by l um, holds the value
* that the kit's model gives at the corner's cap setting and temperature, and the
* error is the cell's capacitance against it.

* Drawn plates of the library sizes; cx is the core's [cx] plate
.param w_small=5 l_small=5
.param w_medium=12 l_medium=8
.param w_large=20 l_large=20
.param w_cx=33.95 l_cx=33.95

* Cells, top plate driven and bottom plate grounded
vsmall tsmall 0 dc 0 ac 1
xsmall tsmall 0 mim_small
vmedium tmedium 0 dc 0 ac 1
xmedium tmedium 0 mim_medium
vlarge tlarge 0 dc 0 ac 1
xlarge tlarge 0 mim_large
vcx tcx 0 dc 0 ac 1
xcx tcx 0 mim_cx

* Kit model values on the same drive
vfsmall fsmall 0 dc 0 ac 1
xfsmall fsmall 0 cap_cmim w={w_small*1u} l={l_small*1u}
vfmedium fmedium 0 dc 0 ac 1
xfmedium fmedium 0 cap_cmim w={w_medium*1u} l={l_medium*1u}
vflarge flarge 0 dc 0 ac 1
xflarge flarge 0 cap_cmim w={w_large*1u} l={l_large*1u}
vfcx fcx 0 dc 0 ac 1
xfcx fcx 0 cap_cmim w={w_cx*1u} l={l_cx*1u}

.control
ac lin 1 1meg 1meg

* Turn each top plate's current into pF, and compare it with the kit model's
let omega = 2 * pi * 1e6
let small_pf = -1e12 * imag(i(vsmall)) / omega
let small_model_pf = -1e12 * imag(i(vfsmall)) / omega
let small_error = 100 * (small_pf / small_model_pf - 1)
let medium_pf = -1e12 * imag(i(vmedium)) / omega
let medium_model_pf = -1e12 * imag(i(vfmedium)) / omega
let medium_error = 100 * (medium_pf / medium_model_pf - 1)
let large_pf = -1e12 * imag(i(vlarge)) / omega
let large_model_pf = -1e12 * imag(i(vflarge)) / omega
let large_error = 100 * (large_pf / large_model_pf - 1)
let cx_pf = -1e12 * imag(i(vcx)) / omega
let cx_model_pf = -1e12 * imag(i(vfcx)) / omega
let cx_error = 100 * (cx_pf / cx_model_pf - 1)

* Print every cell's capacitance, its model value and its error in percent
echo "mim_small_pf = $&small_pf"
echo "mim_small_model_pf = $&small_model_pf"
echo "mim_small_error_pct = $&small_error"
echo "mim_medium_pf = $&medium_pf"
echo "mim_medium_model_pf = $&medium_model_pf"
echo "mim_medium_error_pct = $&medium_error"
echo "mim_large_pf = $&large_pf"
echo "mim_large_model_pf = $&large_model_pf"
echo "mim_large_error_pct = $&large_error"
echo "mim_cx_pf = $&cx_pf"
echo "mim_cx_model_pf = $&cx_model_pf"
echo "mim_cx_error_pct = $&cx_error"
.endc
.end
