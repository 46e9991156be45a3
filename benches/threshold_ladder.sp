Threshold ladder taps and total resistance from the bench references
.option num_threads=1

* References through their source impedance, with the macro's decoupling
vrefp_source refp_source 0 1.3
vrefn_source refn_source 0 0.5
rrefp refp_source vrefp 100
rrefn refn_source vrefn 100
xdecouple_p vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdecouple_n vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

xladder vrefp vrefn 0 tap_hi tap_lo threshold_ladder

.control
op

let current = -i(vrefp_source)
let return = i(vrefn_source)
let tap_hi_v = v(tap_hi)
let tap_lo_v = v(tap_lo)
let error_hi = abs(tap_hi_v - 1.0)
let error_lo = abs(tap_lo_v - 0.8)
let tap_error_mv = 1000 * error_hi
if error_lo > error_hi
  let tap_error_mv = 1000 * error_lo
end
echo "tap_hi_v = $&tap_hi_v"
echo "tap_lo_v = $&tap_lo_v"
echo "tap_error_mv = $&tap_error_mv"

* Current that leaves vrefp but not through vrefn goes into the substrate, which would
* make the resistance figure meaningless, so the figure is printed only if they agree.
if current > 0
  if abs(current - return) < 0.01 * current
    let ladder_kohm = 1e-3 * (v(vrefp) - v(vrefn)) / current
    echo "ladder_kohm = $&ladder_kohm"
  end
end
.endc

.end
