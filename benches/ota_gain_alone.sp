OTA open-loop differential DC gain, bench current into ib, MDAC hold-phase loads
* one simulation thread, so that parallel runs share the cores without contention
.option num_threads=1

.param vicm=0.9
.param period={speed*250n + (1-speed)*1u}
.param phase_width={period/2 - 4n}
.param settle={speed*8u + (1-speed)*30u}
.csparam settle={settle}
.csparam period={period}

* supply, bias and references
* The drawn OTA is judged alone, so the bench gives its ib pin what the bias mirror delivers,
* 5 uA in fast mode and 1.25 uA in slow mode, with 10 MOhm across the source.
vsupply vsup 0 {vdd}
rsupply vsup vdd 1
ibias vdd iota {1.25u + speed*3.75u}
rbias vdd iota 10meg
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 100

.include $ROOT/benches/ota_gain.inc
.end
