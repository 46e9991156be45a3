OTA open-loop differential DC gain, bias mirror feeding ib, MDAC hold-phase loads
* one simulation thread, so that parallel runs share the cores without contention
.option num_threads=1

.param vicm=0.9
.param period={speed*250n + (1-speed)*1u}
.param phase_width={period/2 - 4n}
.param settle={speed*8u + (1-speed)*30u}
.csparam settle={settle}
.csparam period={period}

* supply, bias and references
vsupply vsup 0 {vdd}
rsupply vsup vdd 1
ibias vdd ibias 10u
rbias vdd ibias 10meg
vspeed speed_src 0 {speed*vdd}
rspeed speed_src speed 1k
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 100
xbias vdd 0 ibias speed iota bias_mirror

.include $ROOT/benches/ota_gain.inc
.end
