Bias mirror output current into the OTA's bias device, both speed modes
.option num_threads=1

* Supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* One mirror per mode, each with its own bench current and speed pin
ibias_fast 0 ibias_fast 10u
rbias_fast ibias_fast 0 10meg
vspeed_fast speed_fast_source 0 {vdd}
rspeed_fast speed_fast_source speed_fast 1k
xfast vdd 0 ibias_fast speed_fast iota_fast bias_mirror

ibias_slow 0 ibias_slow 10u
rbias_slow ibias_slow 0 10meg
vspeed_slow speed_slow_source 0 0
rspeed_slow speed_slow_source speed_slow 1k
xslow vdd 0 ibias_slow speed_slow iota_slow bias_mirror

* Loads like the OTA's diode-connected ib device, each behind a 0 V ammeter
vsense_fast iota_fast load_fast 0
xload_fast load_fast load_fast 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsense_slow iota_slow load_slow 0
xload_slow load_slow load_slow 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op

let fast_ua = 1e6 * i(vsense_fast)
let slow_ua = 1e6 * i(vsense_slow)
echo "iota_fast_ua = $&fast_ua"
echo "iota_slow_ua = $&slow_ua"
let ratio_fast = fast_ua / 5
let ratio_slow = slow_ua / 1.25
echo "ratio_fast = $&ratio_fast"
echo "ratio_slow = $&ratio_slow"
if slow_ua > 0
  let fast_slow = fast_ua / slow_ua
  echo "fast_slow = $&fast_slow"
end
let vload_fast = v(load_fast)
let vload_slow = v(load_slow)
echo "vload_fast_v = $&vload_fast"
echo "vload_slow_v = $&vload_slow"
.endc

.end
