* Current ratio of the ratioed pairs
* Each pair runs at 40 uA per um of gate width, gates at the 0.8 V input common
* mode and drains held at VDD - 0.4 V, so both sides see the same bias on SG13G2.

vsupply vdd 0 {vdd}
vcm g 0 0.8
vdrain d 0 {vdd-0.4}

* Ratio 8, small, medium and large
vr8sa d dar8s 0
vr8sb d dbr8s 0
xr8s g g dar8s dbr8s sr8s 0 pair_r8_small
ir8s sr8s 0 360u
vr8ma d dar8m 0
vr8mb d dbr8m 0
xr8m g g dar8m dbr8m sr8m 0 pair_r8_medium
ir8m sr8m 0 1.8m
vr8la d dar8l 0
vr8lb d dbr8l 0
xr8l g g dar8l dbr8l sr8l 0 pair_r8_large
ir8l sr8l 0 7.2m

* Ratio 1, small, medium and large
vr1sa d dar1s 0
vr1sb d dbr1s 0
xr1s g g dar1s dbr1s sr1s 0 pair_r1_small
ir1s sr1s 0 160u
vr1ma d dar1m 0
vr1mb d dbr1m 0
xr1m g g dar1m dbr1m sr1m 0 pair_r1_medium
ir1m sr1m 0 800u
vr1la d dar1l 0
vr1lb d dbr1l 0
xr1l g g dar1l dbr1l sr1l 0 pair_r1_large
ir1l sr1l 0 3.2m

.control
op

* Print each ratio against its nominal, in percent
let r8_small = 100 * (i(vr8sa) / (8 * i(vr8sb)) - 1)
let r8_medium = 100 * (i(vr8ma) / (8 * i(vr8mb)) - 1)
let r8_large = 100 * (i(vr8la) / (8 * i(vr8lb)) - 1)
let r1_small = 100 * (i(vr1sa) / i(vr1sb) - 1)
let r1_medium = 100 * (i(vr1ma) / i(vr1mb) - 1)
let r1_large = 100 * (i(vr1la) / i(vr1lb) - 1)
echo "r8_small_ratio_error_pct = $&r8_small"
echo "r8_medium_ratio_error_pct = $&r8_medium"
echo "r8_large_ratio_error_pct = $&r8_large"
echo "r1_small_ratio_error_pct = $&r1_small"
echo "r1_medium_ratio_error_pct = $&r1_medium"
echo "r1_large_ratio_error_pct = $&r1_large"

* Print the source node of the large pair, as a bias sanity figure
echo "r8_large_source_v = $&v(sr8l)"
.endc
.end
